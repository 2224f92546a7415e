#!/usr/bin/env tclsh
# Stage 1's crossover and phase margin at tt, 27 degC, 1.1 V: the stage_loop bench against a
# three-node hand model (DA, X and OUT, the Miller cap behind its nulling resistance) whose values come
# from the bench's own operating point. Writes its decks under build/studies/stage_loop/hand.

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root tools loop.tcl]
source [file join $root tools kitmode.tcl]

proc fail {message} {
    puts stderr "hand_check: $message"
    exit 1
}

set folder [file join $root build studies stage_loop hand]
file mkdir $folder
if {![info exists ::env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file isfile $library]} {fail "no kit library $library"}
# ngspice runs in the caller's folder, so it is pointed at this one through SPICE_USERINIT_DIR
if {[catch {kitmode::spiceinit $folder sky130A {"set num_threads=1"}} message]} {fail $message}
set handle [open [file join $root benches rk_blocks stage_loop.spice]]
set bench [read $handle]
close $handle
set bench [string map [list {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice} $library \
    ".include cells/" ".include $root/cells/"] $bench]
set bench [regsub {\n\.lib } $bench "\n.temp 27\n.param vdd=1.1\n.lib "]
set body [string range $bench 0 [expr {[string first .control $bench] - 1}]]

# the sizes, and the instance names of the pair's and the mirror's devices in their cells
source [file join $root sizing sizes.tcl]
set stage [dict get $sizes stage]
proc instance {cell pins} {
    global root
    set handle [open [file join $root cells $cell.spice]]
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase "^(XM\\d+) $pins " $text -> name]} {
        fail "no device on $pins in cells/$cell.spice"
    }
    return [string tolower $name]
}

# operating point of stage 1 under test
set devices [list \
    amplifier xmamplifier1 nfet  load xmload1 pfet  cascode xmcascode1 nfet_03v3_nvt \
    null xmnull1 nfet  side_a xpair.[instance rk_stage_pair {DA GA}] pfet \
    side_b xpair.[instance rk_stage_pair {DB GB}] pfet \
    mirror_out xmirror.[instance rk_stage_mirror {OUT IN}] nfet \
    mirror_in xmirror.[instance rk_stage_mirror {IN IN}] nfet  tail xmtail1 pfet]
set prints {}
foreach {role instance type} $devices {
    set model [dict get {nfet sky130_fd_pr__nfet_01v8_lvt pfet sky130_fd_pr__pfet_01v8_lvt
        nfet_03v3_nvt sky130_fd_pr__nfet_03v3_nvt} $type]
    foreach quantity {gm gds cgg cdd} {
        lappend prints "@m.xdut1.$instance.m$model\[$quantity\]"
    }
}
set follower @m.xtfollower1.msky130_fd_pr__nfet_01v8_lvt\[cgg\]
lappend prints $follower
set deck "$body.control\nset num_threads=1\nop\n[join [lmap p $prints {string cat "print $p"}] \n]\n.endc\n.end\n"
set handle [open [file join $folder op.sp] w]
puts $handle $deck
close $handle
if {[catch {exec env SPICE_USERINIT_DIR=$folder ngspice -b [file join $folder op.sp] 2>@1} log]} {fail "the op deck failed: $log"}
set values {}
foreach {role instance type} $devices {
    foreach quantity {gm gds cgg cdd} {
        if {![regexp -line "xdut1\\.$instance\\.\[^\\\[\]*\\\[$quantity\\\] = (\\S+)" $log -> value]} {
            fail "no $quantity of $instance in the op log"
        }
        dict set values $role $quantity $value
    }
}
if {![regexp -line {xtfollower1\.[^\[]*\[cgg\] = (\S+)} $log -> follower_cgg]} {
    fail "no cgg of the follower in the op log"
}
proc v {role quantity} {
    return [dict get $::values $role $quantity]
}

# the same bench's stage 1 response
set bench_deck [string map [list "wrdata loop" "wrdata [file join $folder loop]"] $bench]
set handle [open [file join $folder bench.sp] w]
puts $handle $bench_deck
close $handle
if {[catch {exec env SPICE_USERINIT_DIR=$folder ngspice -b [file join $folder bench.sp] 2>@1} log]} {fail "the bench deck failed"}
set simulated [loop::margins [loop::response [file join $folder loop1_v.txt] [file join $folder loop1_i.txt]]]

# hand model: the pair's common source S, the mirror's diode DB and its copy into DA, gm2 from DA into X, the native
# cascode from X to OUT, and Rz in series with Cc between DA and OUT
set side_b_units [dict get $stage pair mb]
set mirror_units [dict get $stage mirror a]
set cascode_units [dict get $stage cascode units]
set tail_units [dict get $stage tail units]
set gb [expr {$side_b_units * [v side_b gm]}]
set pair [expr {[v side_a gm] * $gb / ([v side_a gm] + $gb)}]
set gm1 [expr {$pair * (1.0 + $mirror_units * [v mirror_out gm] / [v mirror_in gm])}]
set ga [v side_a gm]
set mirror [expr {$mirror_units * [v mirror_out gm] / [v mirror_in gm]}]
set gt [expr {$tail_units * [v tail gds]}]
# With the well on S, nearly all of a pair device's gate capacitance ends on S
set csb [expr {$side_b_units * [v side_b cgg]}]
set cs [expr {[v side_a cgg] + $csb + $tail_units * [v tail cdd]}]
set gin [expr {[v mirror_in gm] + [v mirror_in gds]}]
set gout [expr {$mirror_units * [v mirror_out gm]}]
set cdb [expr {($mirror_units + 1) * [v mirror_in cgg] + $side_b_units * [v side_b cdd]}]
set gm2 [v amplifier gm]
set gmc [expr {$cascode_units * [v cascode gm]}]
set gdc [expr {$cascode_units * [v cascode gds]}]
set gamp [v amplifier gds]
set g1 [expr {[v side_a gds] + $mirror_units * [v mirror_out gds]}]
set g2 [v load gds]
set c1 [expr {[v amplifier cgg] + [v side_a cdd] + $mirror_units * [v mirror_out cdd] + [v null cdd]}]
# The FB gates load OUT only through their gate-source part, which S bootstraps by gb/(ga + gb)
set c2 [expr {[v load cdd] + $cascode_units * [v cascode cdd] + $follower_cgg
    + $csb * [v side_a gm] / ([v side_a gm] + $gb)}]
set cx [expr {[v amplifier cdd] + $cascode_units * [v cascode cgg]}]
set rz [expr {1.0 / [v null gds]}]
# the kit widens each side of the MIM plate by 0.15 um
set cc [expr {2e-15 * (11.03 + 0.15) ** 2}]

proc complex_divide {a b c d} {
    set den [expr {$c * $c + $d * $d}]
    return [list [expr {($a * $c + $b * $d) / $den}] [expr {($b * $c - $a * $d) / $den}]]
}
proc complex_multiply {a b c d} {
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

# Gaussian elimination on rows of complex pairs, the last column the right-hand side
proc solve {rows} {
    set n [llength $rows]
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $rows $k $k] pr pi
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            lassign [lindex $rows $i $k] ar ai
            lassign [complex_divide $ar $ai $pr $pi] fr fi
            for {set j $k} {$j <= $n} {incr j} {
                lassign [lindex $rows $k $j] br bi
                lassign [complex_multiply $fr $fi $br $bi] mr mi
                lassign [lindex $rows $i $j] cr ci
                lset rows $i $j [list [expr {$cr - $mr}] [expr {$ci - $mi}]]
            }
        }
    }
    set x [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        lassign [lindex $rows $i $n] sr si
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [complex_multiply {*}[lindex $rows $i $j] {*}[lindex $x $j]] mr mi
            set sr [expr {$sr - $mr}]
            set si [expr {$si - $mi}]
        }
        lset x $i [complex_divide $sr $si {*}[lindex $rows $i $i]]
    }
    return $x
}

# T(jw) = -v(OUT) for a unit FB signal; unknowns v(S), v(DB), v(DA), v(X), v(OUT)
proc hand_t {f} {
    global ga gb gin gout gt cs csb cdb gm2 gmc gdc gamp g1 g2 c1 c2 cx rz cc
    set w [expr {2 * acos(-1) * $f}]
    lassign [complex_divide 1.0 0.0 $rz [expr {-1.0 / ($w * $cc)}]] ymr ymi
    set zero {0.0 0.0}
    set rows [list \
        [list [list [expr {$gt + $ga + $gb}] [expr {$w * $cs}]] $zero $zero $zero $zero [list $gb [expr {$w * $csb}]]] \
        [list [list [expr {-$gb}] 0.0] [list $gin [expr {$w * $cdb}]] $zero $zero $zero [list [expr {-$gb}] 0.0]] \
        [list [list [expr {-$ga}] 0.0] [list $gout 0.0] [list [expr {$g1 + $ymr}] [expr {$w * $c1 + $ymi}]] $zero [list [expr {-$ymr}] [expr {-$ymi}]] $zero] \
        [list $zero $zero [list $gm2 0.0] [list [expr {$gamp + $gmc + $gdc}] [expr {$w * $cx}]] [list [expr {-$gdc}] 0.0] $zero] \
        [list $zero $zero [list [expr {-$ymr}] [expr {-$ymi}]] [list [expr {-$gmc - $gdc}] 0.0] [list [expr {$g2 + $gdc + $ymr}] [expr {$w * $c2 + $ymi}]] $zero]]
    lassign [lindex [solve $rows] 4] v2r v2i
    return [list [expr {-$v2r}] [expr {-$v2i}]]
}

foreach f {10 1e3 1e4 1e5 3.16e5 1e6 2e6} {
    lassign [hand_t $f] re im
    puts [format "hand %.3g Hz: %.1f dB %.1f deg" $f [expr {10 * log10($re * $re + $im * $im)}] [expr {atan2($im, $re) * 180 / acos(-1)}]]
}
set response {}
for {set i 0} {$i <= 200} {incr i} {
    set f [expr {10.0 ** (-1.0 + $i / 20.0)}]
    lappend response [list $f {*}[hand_t $f]]
}
set hand [loop::margins $response]

puts [format "gm1 = %.4g S, gm2 = %.4g S, cascode gm = %.4g S, Rz = %.4g ohm, C(S) = %.4g F, C(DB) = %.4g F, C(DA) = %.4g F, C(X) = %.4g F, C(OUT) = %.4g F, Cc = %.4g F" \
    $gm1 $gm2 $gmc $rz $cs $cdb $c1 $cx $c2 $cc]
puts [format "bench: crossover %.0f kHz, phase margin %.1f deg" [expr {[dict get $simulated fc_hz] / 1e3}] [dict get $simulated pm_deg]]
puts [format "hand:  crossover %.0f kHz, phase margin %.1f deg" [expr {[dict get $hand fc_hz] / 1e3}] [dict get $hand pm_deg]]
set ratio [expr {[dict get $hand fc_hz] / [dict get $simulated fc_hz]}]
set difference [expr {[dict get $hand pm_deg] - [dict get $simulated pm_deg]}]
puts [format "crossover ratio %.2f, phase difference %.1f deg" $ratio $difference]
if {abs($ratio - 1) > 0.3 || abs($difference) > 10} {
    puts "hand_check: outside 30 % and 10 degrees"
    exit 1
}
