# Cells of the primitive library, as listed in signoff/renkit.toml
set renkit_cells {
    rk_pair_n40     {diffpair -device pfet_01v8_lvt -w 2 -l 2 -ma 1 -sa 5 -mb 8 -sb 1}
    rk_pair_n8      {diffpair -device pfet_01v8_lvt -w 2 -l 2 -ma 1 -sa 1 -mb 8 -sb 1}
    rk_mirror_k9_5  {mirror -device nfet_01v8_lvt -w 2 -l 1 -a 9 -b 5}
    rk_mirror_k2    {mirror -device pfet_01v8 -w 2 -l 1 -a 2 -b 1}
    rk_mirror_k4_short {mirror -device nfet_01v8 -w 0.42 -l 0.15 -a 4 -b 1}
    rk_pair_n8_narrow  {diffpair -device pfet_01v8_lvt -w 0.42 -l 0.35 -ma 1 -sa 1 -mb 8 -sb 1}
}
