# The stage-loop sizing's sizes (sizing/sizes.tcl at commit 06e2486), copied here so that the
# studies below run on the chain they were run on
set sizes {
    stage {
        pair {model pfet_01v8_lvt w 4 l 4 ma 1 sa 1 mb 28 sb 1}
        tail {model pfet_01v8_lvt w 4 l 4 units 3}
        load {units 1}
        mirror {model nfet_01v8_lvt w 4 l 1 a 2 b 1}
        amplifier {model nfet_01v8_lvt w 4 l 1 units 1}
        cascode {model nfet_03v3_nvt w 4 l 0.6 units 2}
        miller {c 0.25}
        nulling {model nfet_01v8_lvt w 1 l 1 units 1 replica 1 source_w 2 source_l 7 level_w 1}
    }
    addsub {model nfet_01v8_lvt w 1 l 4}
    chain {stages 4 subtract_after {1 2}}
    bias {current 50e-9 law 2}
    pnp {current 400e-9 law 2}
}
