# Starting sizes of the chain: the fit varies N, K, s and the subtraction points from here.
#
# Pair units are 4 um wide and 4 or 2 um long (the fit tries both), one unit length for both
# sides so that both sit in one model bin. The mirror and amplifier units are 4/1 um, so
# their Vgs at fs, 125 degC leaves the pair 3 kT/q of drain voltage. Each mirror unit and each
# amplifier unit carries one bias unit of current, so the two first-stage drains sit at the same
# voltage. The second stage's load is one 4/4 um pfet, which carries two bias units at the 4/8 um
# diode's gate, on two amplifier units. The native cascode (gate at VSS) keeps the amplifier's
# drain at least 3 kT/q up at fs and ss, -40 degC, and leaves the cascode 3 kT/q at sf, 65 degC,
# with two units for each bias unit of current. It is 3/0.59 um, inside the native's lower L
# bin. At 0.6 um it sat on the bin edge, where the kit's mode takes the upper bin and a
# third less current. In that bin (0.62 and 0.65 um) the amplifier runs out of drain voltage at
# fs and ss, -40 degC, and at 4/0.55 um the stronger device leaves the cascode short at sf,
# 125 degC (studies/native_bin).
#
# The add/subtract devices and the nulling element and its replica are 1.1 um wide and the
# nulling devices 1.1 um long, inside their bins. At 1 um the kit's bins disagree by up to 6 % at
# ss, -40 degC. DA's level copy is the amplifier's 1 um length at the copy's current, two
# strings of two 0.77/1 um units.
#
# The Miller cap is 0.3 pF (one 12.09 um plate, as the mirror cap's) in series with a
# weak-inversion nulling element of four units, whose replica is two units on a 1.4/16 um bias
# copy. The element's resistance follows the threshold mismatch of the element, its replica, DA's
# level copy and the amplifier exponentially, so the stage must hold its margins over a wide
# spread of it. The second stage's doubled current lowers the resistance that the zero needs, the
# level copy's four units narrow the spread, and the element's four units set the resistance
# between the spread's ends. A larger cap widens the margins further, but the closed chain then
# recovers more slowly after the ramp at ss, -40 degC; it relaxed with 1 pF and 1 Mohm
# (studies/stage_loop/attempts.md). The load is one 4/4 um unit rather than two 4/8 um units, so
# that the bias line carries no more gate area than before.
#
# The mirror's diode (DB) carries a 0.3 pF cap to VSS. The pair's layout couples FB and S, which
# follows FB, into DB, and the feedforward reaches DA through the mirror in the wrong sign near
# the crossover. The cap puts the mirror's pole under the crossover, so that above it side A alone
# drives DA. Its one plate is 12.09 um, 0.2996 pF by the MIM generator's area law; the
# generator's default plate of 11.03 um is a quarter picofarad.
#
# Each subtract follower and its sink are 10 units and each divider device 20. A follower on one
# unit carries tens of pA when cold, so the next stage's input floats and side A's gate couples
# it to the stage's own S. Twice the units in the divider keep its middle settling after the
# start-up kick, against the sinks' gates that load it. A 0.1 pF MIM cap holds each follower's
# source (the next stage's IN) at the crossover when hot, where the follower's source and the
# previous stage's output otherwise take the gain margin of stages 2 and 3. A larger cap slows
# the follower's source after the ramp at ss, -40 degC, where the follower carries under 1 nA.
#
# The tail and bias-diode unit is 4/8 um and each subtract follower's drain sits under a
# native cascode whose gate is the follower's own gate, so that neither carries VDD into an
# offset (studies/chain_line: the 4/4 um unit and bare followers moved Vref 7 to 10 mV/V from
# 1.1 to 1.3 V, against the chain's 4 mV/V). An 8/8 um unit moves Vref less, but its gates
# load the bias line so much that the ideal 30 nA of the ramp bench at -40 degC slews it for
# about 100 us, and the chain still moved 4.8 mV from 80 to 100 us at ss; 4/8 um has half the
# gate area. Under the 4/8 um diode the nulling element's bias copy is 2/16 um, which carries
# what the 2/7 um copy carried under the 4/4 um diode (studies/chain_line/load_unit.tcl).

set design {
    stage {
        pair {model pfet_01v8_lvt w 4 l 4 ma 1 sa 1 mb 8 sb 1}
        tail {model pfet_01v8_lvt w 4 l 8 units 4}
        load {units 1 w 4 l 4}
        mirror {model nfet_01v8_lvt w 4 l 1 a 3 b 1}
        amplifier {model nfet_01v8_lvt w 4 l 1 units 2}
        cascode {model nfet_03v3_nvt w 3 l 0.59 units 4}
        mirror_cap {c 0.3 unit 12.09}
        miller {c 0.3 unit 12.09}
        nulling {model nfet_01v8_lvt w 1.1 l 1.1 units 4 replica 2 source_w 1.4 source_l 16 level_w 0.77 level_units 2 level_series 2}
    }
    addsub {model nfet_01v8_lvt w 1.1 l 4 units 10 divider_units 20 cap 0.1 cascode {model nfet_03v3_nvt w 3 l 0.59}}
    chain {stages 4 subtract_after {1 3}}
    bias {current 50e-9 law 2}
    pnp {current 400e-9 law 2}
}

# One candidate's sizes: side B has N units, the mirror is K:1, and the tail has K + 1 units
proc sizing::candidate_sizes {design n k after {length 4}} {
    set sizes $design
    dict set sizes stage pair mb $n
    dict set sizes stage pair l $length
    dict set sizes stage mirror a $k
    dict set sizes stage mirror b 1
    dict set sizes stage tail units [expr {$k + 1}]
    dict set sizes stage load units 1
    dict set sizes stage amplifier units 2
    dict set sizes chain subtract_after $after
    return $sizes
}
