triode_200k: resistance of rk_triode_200k at 0.45 to 0.8 V common mode against its hand value
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/rk_triode_200k.spice

* In the core, R1 carries VT ln 8 at the PNP emitter level, so the bench puts that step across
* P and N at the run's temperature, centred on the common mode. The native's gate sits vgn above
* M and never above VDD. With 0.3 V it stays under 1.1 V over the whole sweep. The pfet's gate is
* at VSS.
.param vgn=0.3
.param wnat=0.42 lnat=0.55 snat=3
.param wpfet=0.42 lpfet=0.35 spfet=2

* Hand value: each string is count L / (W u Cox Vov) with drawn W and L. u0 and ute are binned
* from the model cards (ntvnative_model.8 and plowvt_model.42 of the combined models, binunit 2,
* Leff = L - 2 lint, Weff = W - 2 wint), u = u0 (T / tnom)^ute with tnom = 30 C, and
* Cox = 3.9 eps0 / toxe.
.param eps0=8.85418e-12
.param nat_leff={lnat*1e-6 - 2*(5e-8 - sw_polycd)} nat_weff={wnat*1e-6 - 2*(1e-8 + sw_activecd)}
.param nat_u0={0.11335125 - 1.528605e-8/nat_leff + 7.359975e-9/nat_weff - 3.741255e-15/(nat_leff*nat_weff)}
.param nat_ute={-2.7464 + 5.1525e-7/nat_leff + 5.0484e-7/nat_weff - 2.16405e-13/(nat_leff*nat_weff)}
.param nat_cox={3.9*eps0/1.16e-8}
.param pfet_leff={lpfet*1e-6 - 2*(2.8e-9 - sw_polycd)} pfet_weff={wpfet*1e-6 - 2*(7.476e-9 + sw_activecd)}
.param pfet_u0={2.8422841e-3 + 1.4232715e-11/pfet_leff + 1.4951069e-10/pfet_weff - 5.7533748e-17/(pfet_leff*pfet_weff)}
.param pfet_ute={0.1579556 - 1.2753325e-7/pfet_leff}
.param pfet_cox={3.9*eps0/4.23e-9}

* Stack under test: P = cm + step/2, N = cm - step/2, the current read at N
Vdd vdd 0 {vdd}
Vcm cm 0 0.6
Bstep step 0 V='8.617333262e-5*(temper+273.15)*ln(8)'
Bp p 0 V='v(cm)+v(step)/2'
Bn low 0 V='v(cm)-v(step)/2'
Vsense n low 0
Bgn gn 0 V='min(v(m)+vgn, v(vdd))'
Vgp gp 0 0
Xdut p m n gn gp 0 rk_triode_200k

* Reference devices for VTH, each at its string's source end with one unit's share of the drop
Ens ns 0 m 0 1
Bnd nd 0 V='v(m)+(v(p)-v(m))/snat'
Xnref nd gn ns 0 sky130_fd_pr__nfet_03v3_nvt W={wnat} L={lnat} nf=1
Eps ps 0 m 0 1
Bpd pd 0 V='v(m)-(v(m)-v(n))/spfet'
Xpref pd gp ps ps sky130_fd_pr__pfet_01v8_lvt W={wpfet} L={lpfet} nf=1

* Hand resistance times overdrive of each string, in ohm V
Bkn kn 0 V='snat*lnat/(wnat*nat_u0*pow((temper+273.15)/303.15, nat_ute)*nat_cox)'
Bkp kp 0 V='spfet*lpfet/(wpfet*pfet_u0*pow((temper+273.15)/303.15, pfet_ute)*pfet_cox)'

.save all @m.xnref.msky130_fd_pr__nfet_03v3_nvt[vth] @m.xpref.msky130_fd_pr__pfet_01v8_lvt[vth]
.dc Vcm 0.45 0.8 0.05

* A half that is not above threshold gets no hand value. Its ratio is printed as 0 and its
* Vds / Vov as 1000, so every row fails there instead of reading a negative quotient.
.control
set num_threads=1
run

* overdrives and hand value
let vov_n = v(gn) - v(m) - @m.xnref.msky130_fd_pr__nfet_03v3_nvt[vth]
let vov_p = v(m) - v(gp) - @m.xpref.msky130_fd_pr__pfet_01v8_lvt[vth]
let on_n = vov_n gt 0
let on_p = vov_p gt 0
let on = on_n and on_p
let hand_n = on_n * v(kn) / (vov_n + 1 - on_n)
let hand_p = on_p * v(kp) / (vov_p + 1 - on_p)
let hand = on * (hand_n + hand_p) + 1 - on

* measured against hand
let r = (v(p) - v(n)) / i(vsense)
let ratio = on * r / hand
let x_n = on_n * (v(p) - v(m)) / (vov_n + 1 - on_n) + 1000 * (1 - on_n)
let x_p = on_p * (v(m) - v(n)) / (vov_p + 1 - on_p) + 1000 * (1 - on_p)
let vov = vov_n - (vov_n gt vov_p) * (vov_n - vov_p)
let x = x_n + (x_p gt x_n) * (x_p - x_n)
meas dc r_ratio_min min ratio
meas dc r_ratio_max max ratio
meas dc vov_min min vov
meas dc vds_vov_max max x
meas dc vov_n_min min vov_n
meas dc vov_p_min min vov_p
meas dc vds_vov_n_max max x_n
meas dc vds_vov_p_max max x_p

* each half at 0.6 V, for the hand calculation
let r_k = r / 1000
let r_n_k = (v(p) - v(m)) / i(vsense) / 1000
let r_p_k = (v(m) - v(n)) / i(vsense) / 1000
let hand_k = on * hand / 1000
let hand_n_k = hand_n / 1000
let hand_p_k = hand_p / 1000
meas dc r_kohm find r_k at=0.6
meas dc hand_kohm find hand_k at=0.6
meas dc r_n_kohm find r_n_k at=0.6
meas dc r_p_kohm find r_p_k at=0.6
meas dc hand_n_kohm find hand_n_k at=0.6
meas dc hand_p_kohm find hand_p_k at=0.6
meas dc vth_n find @m.xnref.msky130_fd_pr__nfet_03v3_nvt[vth] at=0.6
meas dc vth_p find @m.xpref.msky130_fd_pr__pfet_01v8_lvt[vth] at=0.6
meas dc vm find v(m) at=0.6
meas dc step_v find v(step) at=0.6
set width=160
print r_k ratio vov_n vov_p x_n x_p
.endc
.end
