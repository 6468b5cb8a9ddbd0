.. ---------------------------------------------------------------------------
.. failures.rst  design failures met and their fixes
.. ---------------------------------------------------------------------------

=========================
skyvane design failures
=========================

Each note gives what failed, its cause and the fix. Figures come from the
schematic unless a note says otherwise.

1 Output network
================

1.1 Winding resistance written with pi
  The first combiner netlist stopped in ngspice because numparam has no
  ``pi``. The Q = 8 resistance is written with the constant 0.785398
  (2 pi / 8).

1.2 Bank tuned by its step capacitor alone
  With only the step capacitor retuning the secondary, the 1.89 GHz range
  left the primary load at -13 degrees and the combiner at 0.646 at ss_hot.
  The primary was raised to 11 nH and the secondary set to 0.95 nH with new
  series and base capacitors, which brought the worst load angle under
  10 degrees and the combiner to 0.668 or better. This primary is above the
  7 to 9 nH of the first estimate because the estimate left out the bank
  loss and the cap_cmim corners.

1.3 Off bank drains too close to breakdown
  An off bank drain with only its switch's 70 fF to vss followed rfout to
  1.40 V drain-source at ff_cold during the first cycles. A 0.28 pF cap_cmim
  from each drain to vss divides the swing down to 0.65 of rfout, and the
  worst drain-source voltage fell to 1.33 V.

1.4 Bank loss counted as output
  The first efficiency estimate of the network took the power into the bank
  switches as output. Only the power into the 50 ohm load is counted now.

2 Drive path
============

2.1 Zero pulse lost in the drive chain
  The first drive path decoded a 57 degree zero command and sent it through
  a tapered chain to the zero switch. FO4 in sg13_lv is about 70 ps with
  100 ps edges at tt, and the 60 degree zero state at 2.44 GHz lasts 68 ps,
  so the pulse died on the way (the zero gate peaked at 24 mV and the third
  harmonic was -8.9 dBc). At ss_hot even the 120 degree up and down commands
  of that decoder were lost. Lower taper and wider decoded pulses did not
  save it, and the drive path grew to 18.3 mA a branch. The fix sends only
  wide signals through the chains and forms the narrow windows at the stage.

2.2 Zero window collapsed by complement skew
  One of the two zero windows vanished because the complement of a phase led
  the true signal by about 40 ps. A pass gate ahead of the complement inverter
  and a weak cross-coupled pair brought the skew within 9 ps.

2.3 Triangular decoder outputs
  Three-high stacks with en (AOI221, NOR3) gave triangular outputs at
  2.44 GHz. Two levels of NAND2 and NOR2, with en on static devices, fixed it.

2.4 Coupled vbst driver gate drifting above vbst
  A capacitor-coupled pull-up gate in the vbst driver drifted up to 0.4 V
  above vbst because its refresh device was too weak. A clamp gated by the
  pull-up's own drain holds it now.

2.5 Slow vbst pull-up
  The cascoded vbst pull-up took 75 ps to rise with its cascode gate at vmid.
  A VDD/4 cascode bias from an rppd divider and a source follower from vdd
  for the first part of the rise brought it to 50 ps.

3 Measurements
==============

3.1 Edge pairing at the end of a record
  The dead-time measurement paired an edge in the last half period with an
  edge one period earlier, because its true partner lay past the end of the
  record, and gave -200 ps for a 4 ps handover. Edges closer than half a
  period to the end are no longer paired.

3.2 Short vbst dip lost by resampling
  The vbst error was first taken from the uniformly resampled window, which
  can step over a dip one sample long. It is taken from the simulator's own
  samples now.
