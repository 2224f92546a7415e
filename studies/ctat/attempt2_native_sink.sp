* Attempt 2: the replica carries a copy of a native sink with its gate on VREF (0.6 V), a fixed overdrive
* The sink is 60 native units of 0.42/0.9 um in series, the smallest string that keeps its current
* near the core's. Its current is copied one to one into the replica by an ideal source.
.options reltol=1e-6 seed=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core_ideal.inc
Va a e1 0
.include replica.inc
Vref vref 0 0.6
Vsink sd 0 0.6
Xs1 sd vref s1 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs2 s1 vref s2 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs3 s2 vref s3 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs4 s3 vref s4 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs5 s4 vref s5 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs6 s5 vref s6 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs7 s6 vref s7 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs8 s7 vref s8 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs9 s8 vref s9 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs10 s9 vref s10 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs11 s10 vref s11 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs12 s11 vref s12 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs13 s12 vref s13 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs14 s13 vref s14 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs15 s14 vref s15 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs16 s15 vref s16 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs17 s16 vref s17 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs18 s17 vref s18 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs19 s18 vref s19 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs20 s19 vref s20 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs21 s20 vref s21 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs22 s21 vref s22 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs23 s22 vref s23 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs24 s23 vref s24 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs25 s24 vref s25 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs26 s25 vref s26 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs27 s26 vref s27 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs28 s27 vref s28 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs29 s28 vref s29 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs30 s29 vref s30 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs31 s30 vref s31 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs32 s31 vref s32 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs33 s32 vref s33 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs34 s33 vref s34 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs35 s34 vref s35 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs36 s35 vref s36 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs37 s36 vref s37 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs38 s37 vref s38 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs39 s38 vref s39 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs40 s39 vref s40 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs41 s40 vref s41 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs42 s41 vref s42 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs43 s42 vref s43 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs44 s43 vref s44 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs45 s44 vref s45 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs46 s45 vref s46 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs47 s46 vref s47 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs48 s47 vref s48 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs49 s48 vref s49 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs50 s49 vref s50 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs51 s50 vref s51 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs52 s51 vref s52 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs53 s52 vref s53 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs54 s53 vref s54 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs55 s54 vref s55 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs56 s55 vref s56 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs57 s56 vref s57 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs58 s57 vref s58 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs59 s58 vref s59 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Xs60 s59 vref 0 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
Brep 0 g I = -i(vsink) + 1n
.nodeset v(e1)=0.7 v(top)=0.7 v(r)=0.7 v(e2)=0.65 v(m)=0.66 v(g)=0.95
.control
set num_threads=1
set wr_singlescale
dc temp -40 125 5
wrdata sweep.txt i(vsense)
.endc
.end
