# Starting sizes of the chain: the fit varies N, K, s and the subtraction points from here.
#
# Pair units are 4 um wide and 4 or 2 um long (the fit tries both), one unit length for both
# sides so that both sit in one model bin. The mirror and amplifier units are 4/1 um, so
# their Vgs at fs, 125 degC leaves the pair 3 kT/q of drain voltage. Each mirror unit and each
# amplifier unit carries one bias unit of current, so the two first-stage drains sit at the same
# voltage. The native cascode (gate at VSS) keeps the amplifier's drain at least 3 kT/q up at
# fs and ss, -40 degC, and leaves the cascode 3 kT/q at sf, 65 degC, with two units rather than
# one. It is 3/0.59 um, inside the native's lower L bin. At 0.6 um it sat on the bin edge, where
# the kit's mode takes the upper bin and a third less current. In that bin (0.62 and 0.65 um)
# the amplifier runs out of drain voltage at fs and ss, -40 degC, and at 4/0.55 um the stronger
# device leaves the cascode short at sf, 125 degC (studies/native_bin).
#
# The add/subtract devices and the nulling element and its replica are 1.1 um wide and the
# nulling devices 1.1 um long, inside their bins. At 1 um the kit's bins disagree by up to 6 % at
# ss, -40 degC. DA's level copy is the amplifier's 1 um length at the copy's current.
#
# The Miller cap is 0.25 pF in series with a weak-inversion nfet whose bias copy is 1.4/16 um:
# 2.4 Mohm at tt, 1.2 V, 27 degC (3.6 at -40 degC, 1.6 at 125 degC; ngspice op of stage_loop).
# A larger cap gives wider small-signal margins, but the closed chain then relaxes after a
# supply ramp.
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
# start-up kick, against the sinks' gates that load it.
#
# The tail, load and bias-diode unit is 4/8 um and each subtract follower's drain sits under a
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
        load {units 1 w 4 l 8}
        mirror {model nfet_01v8_lvt w 4 l 1 a 3 b 1}
        amplifier {model nfet_01v8_lvt w 4 l 1 units 1}
        cascode {model nfet_03v3_nvt w 3 l 0.59 units 2}
        mirror_cap {c 0.3 unit 12.09}
        miller {c 0.25}
        nulling {model nfet_01v8_lvt w 1.1 l 1.1 units 1 replica 1 source_w 1.4 source_l 16 level_w 0.77}
    }
    addsub {model nfet_01v8_lvt w 1.1 l 4 units 10 divider_units 20 cascode {model nfet_03v3_nvt w 3 l 0.59}}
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
    dict set sizes stage amplifier units 1
    dict set sizes chain subtract_after $after
    return $sizes
}
