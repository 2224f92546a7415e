# Magic batch: writes the GDS RENKIT_GDS of the cell RENKIT_MAG as Magic writes it for sign-off
load $env(RENKIT_MAG) -silent
gds write $env(RENKIT_GDS)
if {![file exists $env(RENKIT_GDS)]} {
    puts stderr "magic_gds: no GDS written for $env(RENKIT_MAG)"
    exit 1
}
quit -noprompt
