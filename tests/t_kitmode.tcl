# The kit's simulator mode: its spinit copied into run folders, and no file of the project that
# changes the mode

source tools/kitmode.tcl

test "kitmode: the copied spinit starts ngspice in the kit's mode on one thread" {
    set dir [scratch kitmode_run]
    kitmode::spiceinit $dir sky130A {"set num_threads=1"}
    set handle [open $dir/mode.sp w]
    puts $handle "* mode\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"mode=\$ngbehavior threads=\$num_threads\"\n.endc\n.end"
    close $handle
    catch {exec sh -c "cd [list $dir] && ngspice -b mode.sp 2>&1"} log
    if {![regexp {mode=hsa threads=1} $log]} {
        error "ngspice did not start in the kit's mode: $log"
    }
}

test "kitmode: the kit nokit fails and writes nothing" {
    set dir [scratch kitmode_nokit]
    expect_error "*no kit nokit*" {kitmode::spiceinit $dir nokit}
    if {[file exists $dir/.spiceinit]} {
        error "a .spiceinit was written for nokit"
    }
}

test "kitmode: a configuration that unsets the mode is found" {
    expect_equal [kitmode::changes tests/cases/kitmode_unset.toml] {{line 3: init = ["unset ngbehavior"]}} changes
}

test "kitmode: a deck that selects another mode is found" {
    expect_equal [kitmode::changes tests/cases/kitmode_other_mode.spice] {{line 3: set ngbehavior=ps}} changes
}

test "kitmode: a deck that leaves the mode alone passes" {
    expect_equal [kitmode::changes tests/cases/kitmode_clean.spice] {} changes
}

test "kitmode: a missing file fails" {
    expect_error "*no file*" {kitmode::changes tests/cases/kitmode_no_such_file.spice}
}

test "kitmode: no configuration, deck or script of the project changes the mode" {
    set files [kitmode::project_files $harness::root]
    foreach wanted {signoff/rk_blocks.toml benches/rk_blocks/chain_line.spice sizing/lib/ngspice.tcl} {
        if {[file join $harness::root $wanted] ni $files} {
            error "the scan missed $wanted"
        }
    }
    set problems {}
    foreach path $files {
        foreach line [kitmode::changes $path] {
            lappend problems "[string range $path [string length $harness::root]+1 end] $line"
        }
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
}
