# Generators in Magic: bad arguments stop with a clear message and write no cell

source tests/generator_calls.tcl

set pair {diffpair -name p -device pfet_01v8_lvt -w 2 -l 2 -ma 1 -sa 5 -mb 8 -sb 1}
set mirror {mirror -name m -device nfet_01v8_lvt -w 2 -l 1 -a 9 -b 5}

foreach {label call} [list diffpair $pair mirror $mirror] {
    test "$label: missing -w" [list expect_refusal $label-missing [without_option $call -w] "*missing argument -w*"]
    test "$label: -w not a number" [list expect_refusal $label-nan [with_option $call -w 2u] "*-w must be a number*"]
    test "$label: -l off the 5 nm grid" [list expect_refusal $label-grid [with_option $call -l 1.002] "*off the 5 nm grid*"]
    test "$label: unknown device" [list expect_refusal $label-device [with_option $call -device pfet_05v0] "*unknown device type*"]
    test "$label: kit nokit" [list expect_refusal $label-kit [with_option $call -kit nokit] "*unknown kit \"nokit\"*"]
    test "$label: W just under 0.42 um" [list expect_refusal $label-wmin [with_option $call -w 0.415] "*under the least W*"]
    test "$label: unknown option" [list expect_refusal $label-option [concat $call -rows 2] "*unknown argument -rows*"]
}

test "diffpair: count of zero" {expect_refusal pair-zero [with_option $pair -ma 0] "*-ma must be at least 1*"}
test "diffpair: fractional finger count" {expect_refusal pair-fraction [with_option $pair -sa 2.5] "*-sa must be a whole number*"}
test "diffpair: L just under 0.35 um for pfet_01v8_lvt" {expect_refusal pair-lmin [with_option $pair -l 0.345] "*under the least L of pfet_01v8_lvt*"}
test "diffpair: a device other than pfet_01v8_lvt" {expect_refusal pair-nfet [with_option $pair -device nfet_01v8] "*pfet_01v8_lvt pairs only*"}
test "mirror: a thick-oxide native is refused" {expect_refusal mirror-native [with_option $mirror -device nfet_03v3_nvt] "*thin-oxide devices only*"}
test "mirror: count of zero" {expect_refusal mirror-zero [with_option $mirror -b 0] "*-b must be at least 1*"}
test "mirror: fractional finger count" {expect_refusal mirror-fraction [with_option $mirror -a 4.5] "*-a must be a whole number*"}
test "mirror: L just under 0.35 um for pfet_01v8_lvt" {expect_refusal mirror-lmin [with_option [with_option $mirror -device pfet_01v8_lvt] -l 0.345] "*under the least L of pfet_01v8_lvt*"}
test "mirror: L just under 0.15 um for nfet_01v8" {expect_refusal mirror-lmin-n [with_option [with_option $mirror -device nfet_01v8] -l 0.145] "*under the least L of nfet_01v8*"}

test "diffpair: L of exactly 0.35 um is drawn" {
    lassign [run_generator pair-lmin-ok [with_option $pair -l 0.35]] status message written
    expect_equal $status ok "outcome ($message)"
    expect_equal [file tail $written] p.mag "cell written"
}

test "mirror: every device type is drawn" {
    foreach device {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} {
        lassign [run_generator mirror-$device [with_option [with_option $mirror -device $device] -l 0.5]] status message written
        expect_equal $status ok "outcome for $device ($message)"
    }
}
