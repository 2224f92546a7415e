* Offset of one 1:50 pfet_01v8_lvt pair when its bias follows the triode-R1 core
* Adapted from the planning deck pair_offset_tempco.sp (4/4 unit, 200 nA at 27 degC, well and
* source at VDD). Three copies of the pair are biased by the core's own current scaled to 200 nA
* at 27 degC, by a (T/300.15 K)^2 law and by a PTAT law. Run: ngspice -b chain_bias.sp
.options reltol=1e-6 seed=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core_parts.inc
.param i27=200n scale=0.5

Xcore top e2 core
Vsense top r 0
Xp r mid phalf
Xn mid e2 nhalf

Vdd vdd 0 1.2

* pair biased by the core
Bsmall_core small_core 0 I = scale * i(Vsense)
Bbig_core big_core 0 I = scale * i(Vsense)
Xsmall_core small_core small_core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
Xbig_core big_core big_core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=50

* pair biased as T squared
Bsmall_square small_square 0 I = i27 * pwr((temper + 273.15) / 300.15, 2)
Bbig_square big_square 0 I = i27 * pwr((temper + 273.15) / 300.15, 2)
Xsmall_square small_square small_square vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
Xbig_square big_square big_square vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=50

* pair biased as T
Bsmall_ptat small_ptat 0 I = i27 * (temper + 273.15) / 300.15
Bbig_ptat big_ptat 0 I = i27 * (temper + 273.15) / 300.15
Xsmall_ptat small_ptat small_ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
Xbig_ptat big_ptat big_ptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=50

.control
set num_threads=1

* scale the core current to i27 at 27 degC
set temp = 27
op
let core27 = i(vsense)
let newscale = 200e-9 / core27
alterparam scale = $&newscale
reset

dc temp -40 125 5
let core = v(big_core) - v(small_core)
let square = v(big_square) - v(small_square)
let ptat = v(big_ptat) - v(small_ptat)
foreach bias core square ptat
  meas dc cold find $bias at=-40
  meas dc room find $bias at=27
  meas dc hot find $bias at=125
  let swing_mv = (hot - cold) * 1000
  let slope_mv_per_k = swing_mv / 165
  let bow_mv = (room - (cold + (hot - cold) * 67 / 165)) * 1000
  echo "bias $bias  offset at -40, 27, 125 degC = $&cold $&room $&hot  swing_mv = $&swing_mv  slope_mv_per_k = $&slope_mv_per_k  bow_mv = $&bow_mv"
end
.endc
.end
