* ----------------------------------------------------------------------------
* combiner.spice  series transformer combiner, lumped model
* ----------------------------------------------------------------------------

.subckt combiner a1 a2 b1 b2 out vss fband=2.44e9

* ---------------------------------------------------------------- windings
* Every winding has Q = 8 at fband, so the instance must set fband to the
* range in use (1.89e9 with band high). 0.785398 is 2 pi / 8, because
* numparam has no pi.
.param lpri  = 11n
.param lsec  = 0.95n
.param kcoup = 0.75
.param rpri  = {0.785398*fband*lpri}
.param rsec  = {0.785398*fband*lsec}

* ---------------------------------------------------------------- branch A
* The series capacitors resonate lpri near 1.89 GHz and leave it inductive at
* 2.44 GHz, where the capacitive reflected secondary cancels it.
xca1  a1   pa1  cap_cmim w=28.9u l=28.9u          $ 1.26 pF
xca2  a2   pa2  cap_cmim w=28.9u l=28.9u          $ 1.26 pF
lpa   pa1  wpa  {lpri}
rpa   wpa  pa2  {rpri}
xrpa1 pa1  vss  vss  rppd w=0.5u l=77u            $ 39 k, DC reference, 0.3% loss
xrpa2 pa2  vss  vss  rppd w=0.5u l=77u            $ 39 k

* ---------------------------------------------------------------- branch B
xcb1  b1   pb1  cap_cmim w=28.9u l=28.9u          $ 1.26 pF
xcb2  b2   pb2  cap_cmim w=28.9u l=28.9u          $ 1.26 pF
lpb   pb1  wpb  {lpri}
rpb   wpb  pb2  {rpri}
xrpb1 pb1  vss  vss  rppd w=0.5u l=77u            $ 39 k
xrpb2 pb2  vss  vss  rppd w=0.5u l=77u            $ 39 k

* ---------------------------------------------------------------- secondaries
lsa   out  wsa  {lsec}
rsa   wsa  smid {rsec}
lsb   smid wsb  {lsec}
rsb   wsb  vss  {rsec}
ka    lpa  lsa  {kcoup}
kb    lpb  lsb  {kcoup}

* ---------------------------------------------------------------- base tuning
* With the bank off this tunes the secondary for 2.44 GHz.
xcbase out vss cap_cmim w=32.9u l=32.9u           $ 1.63 pF

.ends combiner
