* ----------------------------------------------------------------------------
* bank.spice  switched secondary tuning bank
* ----------------------------------------------------------------------------

.subckt bank top band vdd vss

* ---------------------------------------------------------------- off-state bias
* An off drain rides the rfout swing, so it is held near VDD/2 to keep it
* between vss and 1.5 V. At vdd it would break down, at vss it would turn
* the switch on and rectify.
xrdiv1 vdd  mid  vss rppd w=0.5u l=77u            $ 39 k, 15 uA
xrdiv2 mid  vss  vss rppd w=0.5u l=77u            $ 39 k

* ---------------------------------------------------------------- step 1
xcst1  top  d1   cap_cmim w=20.5u l=20.5u         $ 0.64 pF
xcpad1 d1   vss  cap_cmim w=13.6u l=13.6u         $ 0.28 pF, off swing 0.65 of rfout
xrb1   d1   mid  vss rppd w=0.5u l=77u            $ 39 k, bias loss below 0.2%
xrg1   band g1   vss rppd w=0.5u l=38u            $ 20 k
xsw1   d1   g1   vss vss sg13_lv_nmos w=128u l=0.13u ng=32   $ 5 ohm at tt

* ---------------------------------------------------------------- step 2
xcst2  top  d2   cap_cmim w=20.5u l=20.5u         $ 0.64 pF
xcpad2 d2   vss  cap_cmim w=13.6u l=13.6u         $ 0.28 pF
xrb2   d2   mid  vss rppd w=0.5u l=77u            $ 39 k
xrg2   band g2   vss rppd w=0.5u l=38u            $ 20 k
xsw2   d2   g2   vss vss sg13_lv_nmos w=128u l=0.13u ng=32   $ 5 ohm at tt

.ends bank
