* Threshold of nfet_03v3_nvt against L with its source at 0.75 V (VCTAT's level at -40 degC)
* Run from this folder: ngspice -b native_vth.sp (tt; change the .lib corner for ss and ff)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
Vs s 0 0.75
Vd d 0 0.80
Vg g 0 1.0
X1 d g s 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
X2 d g s 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.55
X3 d g s 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
X4 d g s 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9
.control
set num_threads=1
foreach t -40 27 125
  set temp=$t
  op
  echo "temp $t vth at L 0.5 0.55 0.6 0.9 um:"
  print @m.x1.msky130_fd_pr__nfet_03v3_nvt[vth] @m.x2.msky130_fd_pr__nfet_03v3_nvt[vth] @m.x3.msky130_fd_pr__nfet_03v3_nvt[vth] @m.x4.msky130_fd_pr__nfet_03v3_nvt[vth]
end
.endc
.end
