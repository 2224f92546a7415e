# Sizes of the CTAT core and its start-up, chosen from the runs in studies/ctat; xschem/write_ctat.tcl reads them
set ctat_sizes {
    pnp {cell rk_pnp_1x8}
    mirror {model pfet_01v8_lvt w 12 l 6 branch 8 tail 2}
    amplifier {
        pair {model nfet_01v8_lvt w 4 l 2 series 1}
        load {model pfet_01v8_lvt w 12 l 6}
        tail {model nfet_01v8_lvt w 1.1 l 4}
    }
    native {model nfet_03v3_nvt w 0.42 l 0.5 series 6}
    pfet {model pfet_01v8_lvt w 4 l 0.35 units 4}
    replica {model nfet_03v3_nvt w 0.42 l 0.5 series 6}
    compensation {cell rk_mim_0p5}
    startup {
        copy {series 12}
        sense {model nfet_01v8_lvt w 1.1 l 4 ratio 16}
        pullup {model pfet_01v8_lvt w 0.42 l 8 series 32}
        kick {model nfet_01v8_lvt w 1.1 l 1.1}
    }
}
