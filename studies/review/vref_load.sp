* A class-A unity-gain buffer on 1.0 uA against a DC load on VREF, 27 degC, 1.1 V
* Stand-in for rk_buffer, which is not designed yet: a five-transistor OTA on 0.5 uA driving a
* pfet_01v8_lvt common-source output with a 0.5 uA sink. Positive iload is drawn out of VREF.
* Run: ngspice -b vref_load.sp
.options reltol=1e-6 seed=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

Vdd vdd 0 1.1
Vin in 0 0.6

* input stage, with VREF on the diode side because the output stage inverts
Xfeedback mirror vref tail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xinput drive in tail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
Xcopy drive mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
Itail tail 0 0.5u

* output stage
Xout vref drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
Isink vref 0 0.5u
Cload vref 0 10p

Iload vref 0 0

.control
set num_threads=1
dc Iload -2u 6u 0.25u
let error_mv = (v(vref) - 0.6) * 1000
let idd_ua = -i(vdd) * 1e6
foreach point -1u -0.5u -0.25u 0 1u 6u
  meas dc err find error_mv at=$point
  meas dc supply find idd_ua at=$point
  echo "iload = $point  vref error = $&err mV  idd = $&supply uA"
end
.endc
.end
