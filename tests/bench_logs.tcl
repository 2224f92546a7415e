# Missing and garbled bench logs: tests/cases/figures_PREFIX_missing.txt and _garbled.txt must fail

proc bench_log_tests {title prefix names key garbled} {
    test "figures: a $title bench log without $key fails" [list expect_error "*no line*for $key*" \
        [list figures::read tests/cases/figures_${prefix}_missing.txt $names]]
    test "figures: a $title bench log with $key garbled fails" [list expect_error $garbled \
        [list figures::read tests/cases/figures_${prefix}_garbled.txt $names]]
}
