* ----------------------------------------------------------------------------
* combiner.spice  series transformer combiner, lumped model
* ----------------------------------------------------------------------------

.subckt combiner a1 a2 b1 b2 out vss fband=2.44e9

* ---------------------------------------------------------------- windings
* Every winding has Q = 8 at fband, so the instance must set fband to the
* range in use (1.89e9 with band high). 0.785398 is 2 pi / 8, because
* numparam has no pi.
.param lpri  = 13.2n
.param lsec  = 2.12n
.param kcoup = 0.75
.param rpri  = {0.785398*fband*lpri}
.param rsec  = {0.785398*fband*lsec}

* ---------------------------------------------------------------- branch A
* The series capacitors resonate lpri at 1.93 GHz, just above the 1.89 GHz
* range. At 2.44 GHz the primary is left inductive, and the inductive
* secondary loop reflects the capacitance that cancels it.
xca1  a1   pa1  cap_cmim w=26.2u l=26.2u          $ 1.03 pF
xca2  a2   pa2  cap_cmim w=26.2u l=26.2u          $ 1.03 pF
lpa   pa1  wpa  {lpri}
rpa   wpa  pa2  {rpri}
xrpa1 pa1  vss  vss  rppd w=0.5u l=77u            $ 39 k, DC reference, 0.3% loss
xrpa2 pa2  vss  vss  rppd w=0.5u l=77u            $ 39 k

* ---------------------------------------------------------------- branch B
xcb1  b1   pb1  cap_cmim w=26.2u l=26.2u          $ 1.03 pF
xcb2  b2   pb2  cap_cmim w=26.2u l=26.2u          $ 1.03 pF
lpb   pb1  wpb  {lpri}
rpb   wpb  pb2  {rpri}
xrpb1 pb1  vss  vss  rppd w=0.5u l=77u            $ 39 k
xrpb2 pb2  vss  vss  rppd w=0.5u l=77u            $ 39 k

* ---------------------------------------------------------------- secondaries
lsa   out  wsa  {lsec}
rsa   wsa  smid {rsec}
lsb   smid wsb  {lsec}
rsb   wsb  sbot {rsec}
ka    lpa  lsa  {kcoup}
kb    lpb  lsb  {kcoup}

* ---------------------------------------------------------------- base tuning
* The base capacitor closes the secondary loop in series, not across out.
* A shunt base capacitor that holds both ranges at 120 to 150 ohm gives only
* 0.65 to 0.67 efficiency at ss_hot, against 0.67 to 0.68 in series.
xcbase sbot vss  cap_cmim w=47.6u l=47.6u          $ 3.41 pF

.ends combiner
