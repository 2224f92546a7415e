* Two averaging transconductors on one node, tails mismatched by e, at -40 degC, 1.1 V
* Each is a five-transistor OTA (nfet_01v8_lvt pair, pfet_01v8_lvt mirror) in unity feedback on
* the shared node, with ideal tails of 0.6 uA (0.3 uA a side), so the pair sits in weak inversion.
* The sweep runs with short devices and again with 4 um ones, whose higher output resistance
* absorbs less of the tail imbalance. Run: ngspice -b averaging.sp
.options reltol=1e-6 seed=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param itail=0.6u e=0.02 vmid=0.6 lpair=1 lload=0.5
.temp -40

Vdd vdd 0 1.1
Vhalf half 0 0
Bctat ctat 0 V = vmid + v(half)
Bptat ptat 0 V = vmid - v(half)

.subckt ota plus minus out vdd tail
Xplus mirror plus tail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l={lpair}
Xminus out minus tail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l={lpair}
Xdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l={lload}
Xcopy out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l={lload}
.ends

Xhigh ctat avg avg vdd tailhigh ota
Xlow ptat avg avg vdd taillow ota
Ihigh tailhigh 0 {itail*(1+e/2)}
Ilow taillow 0 {itail*(1-e/2)}
Cload avg 0 1p

.control
set num_threads=1
* pair L of 1 um with 0.5 um loads, then 4 um for both
foreach lengths 1 4
  let load_length = 0.5 + ($lengths - 1) * 3.5 / 3
  alterparam lpair = $lengths
  alterparam lload = $&load_length

  * small-signal figures at balance
  alterparam e = 0
  reset
  op
  let gm_over_id = @m.xhigh.xplus.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xhigh.xplus.msky130_fd_pr__nfet_01v8_lvt[id]
  let gout_us = (@m.xhigh.xminus.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xhigh.xcopy.msky130_fd_pr__pfet_01v8_lvt[gds]) * 1e6
  echo "pair l = $lengths load l = $&load_length  at balance gm/id = $&gm_over_id per V  output conductance per OTA = $&gout_us uS"

  foreach mismatch 0 0.02 -0.02
    alterparam e = $mismatch
    reset
    dc Vhalf 0 0.25 0.01
    let error_mv = (v(avg) - 0.6) * 1000
    meas dc err05 find error_mv at=0.05
    meas dc err10 find error_mv at=0.1
    meas dc err15 find error_mv at=0.15
    meas dc err20 find error_mv at=0.2
    let linear20 = $mismatch * 0.2 / 2 * 1000
    meas dc tail20 find v(taillow) at=0.2
    echo "pair l = $lengths load l = $&load_length  e = $mismatch  Vref error (mV) at half-difference 0.05 0.10 0.15 0.20 V = $&err05 $&err10 $&err15 $&err20  linear formula at 0.20 V = $&linear20  low tail node = $&tail20 V"
  end
end
.endc
.end
