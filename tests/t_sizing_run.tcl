# Sizing run (sizing/run.tcl): bad input stops it before any sizes are written, and the circuit text

source sizing/lib/circuit.tcl

namespace eval sizing_run {}

# Runs sizing/run.tcl into a scratch folder; returns {exit-code output sizes-written}
proc sizing_run::call {name arguments {path {}}} {
    set folder [scratch sizing_run_$name]
    set sizes [file join $folder sizes.tcl]
    set report [file join $folder report.md]
    set command [list [info nameofexecutable] sizing/run.tcl -out $folder -sizes $sizes -report $report {*}$arguments]
    if {$path ne ""} {
        set command [list env PATH=$path {*}$command]
    }
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code $output [expr {[file exists $sizes] || [file exists $report]}]]
}

proc sizing_run::refused {name arguments pattern {path {}}} {
    lassign [call $name $arguments $path] code output written
    if {!$code} {
        error "the run passed: $output"
    }
    if {![string match -nocase $pattern $output]} {
        error "the message \"$output\" does not match \"$pattern\""
    }
    if {$written} {
        error "a sizes file or report was written"
    }
}

test "sizing run: kit nokit stops it and writes no sizes" {
    sizing_run::refused nokit {-kit nokit} "*no kit nokit*"
}

test "sizing run: corner zz stops it and writes no sizes" {
    sizing_run::refused corner {-corners {tt zz}} "*corner zz does not exist*"
}

test "sizing run: ngspice missing stops it and writes no sizes" {
    # a PATH with the shell tools but without ngspice
    set bin [scratch sizing_run_bin]
    foreach tool {sh xargs cat} {
        file link -symbolic [file join $bin $tool] [lindex [auto_execok $tool] 0]
    }
    sizing_run::refused ngspice {} "*ngspice*not on PATH*" $bin
}

test "sizing run: an unknown option stops it" {
    sizing_run::refused option {-corner tt} "*unknown option -corner*"
}

# Stage text from the sizes
set sizing_run::sizes {
    pair {model pfet_01v8_lvt w 4 l 4 ma 1 sa 2 mb 3 sb 1}
    tail {model pfet_01v8_lvt w 4 l 4 units 4}
    load {units 1}
    mirror {model nfet_01v8_lvt w 4 l 1 a 3 b 1}
    amplifier {model nfet_01v8_lvt w 4 l 1 units 1}
    cascode {model nfet_03v3_nvt w 4 l 0.6 units 2}
    miller {c 0.5}
}

test "circuit: the stage has one instance a unit, series strings chained" {
    set text [circuit::stage st $sizing_run::sizes]
    set devices [lmap line [split $text \n] {expr {[string match X* $line] ? $line : [continue]}}]
    # tail 4, side A 1 x 2, side B 3, mirror 3 + 1, amplifier 1, cascode 2, load 1, Miller 1
    expect_equal [llength $devices] 18 "device count"
    expect_equal [llength [lsearch -all -inline $devices "Xpa1_1 pa_1_1 in s s *"]] 1 "first unit of side A"
    expect_equal [llength [lsearch -all -inline $devices "Xpa1_2 da in pa_1_1 s *"]] 1 "second unit of side A"
    expect_equal [llength [lsearch -all -inline $devices "Xnc* out vss x vss sky130_fd_pr__nfet_03v3_nvt *"]] 2 "cascode units"
    if {[regexp {\mm=} $text]} {
        error "the stage text carries m="
    }
}

test "circuit: a missing or bad size stops the stage text" {
    set sizes [dict remove $sizing_run::sizes load]
    expect_error "*no load*" {circuit::stage st $sizes}
    set sizes $sizing_run::sizes
    dict set sizes mirror a 0
    expect_error "*mirror.a must be a whole number*" {circuit::stage st $sizes}
    dict set sizes mirror a 3
    dict set sizes pair w -4
    expect_error "*pair.w must be a positive length*" {circuit::stage st $sizes}
}

test "circuit: a subtraction outside the chain is refused" {
    set sizes [dict create stage $sizing_run::sizes addsub {model nfet_01v8_lvt w 1 l 4} \
        pnp {current 4e-7 law 2} bias {current 5e-8 law 2}]
    expect_error "*after stage 4 is not between stages*" {circuit::chain $sizes {1 4}}
    expect_error "*two subtractions after one stage*" {circuit::chain $sizes {1 1}}
}
