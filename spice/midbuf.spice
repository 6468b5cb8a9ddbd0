* ----------------------------------------------------------------------------
* midbuf.spice  push-pull mid-rail buffer
* ----------------------------------------------------------------------------

.subckt midbuf mid_en vmid vdd_mid vss
.ends midbuf
