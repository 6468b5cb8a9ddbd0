.. ---------------------------------------------------------------------------
.. failures.rst  design failures met and their fixes
.. ---------------------------------------------------------------------------

=========================
skyvane design failures
=========================

Each note gives what failed, its cause and the fix. Figures come from the
schematic, from single runs made while designing (one bench at one corner
with ``signoff sim``, or a scratch deck), and are not recorded in runs/
unless a note names a recorded run.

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

1.5 Load read behind the series capacitors
  The peak benches took the load at the transformer primary (pa1 to pa2),
  behind the series capacitors, and printed 173 to 196 ohm at 32 to 49
  degrees. At the drains the same network gives 148 to 164 ohm in the
  2.44 GHz range and 112 to 135 ohm in the 1.89 GHz range, within 10 degrees
  of resistive (bench combiner_ac). The peak benches now print the load at
  the drains (load_a_ohm, load_a_deg) and keep the primary figure as
  prim_a_ohm and prim_a_deg.

1.6 Lower drain load that raised the branch skew
  A retuned network (13.2 nH primary, 2.12 nH secondary, 1.03 pF series
  capacitors, a 3.41 pF base capacitor in series with the secondaries and
  0.54 pF bank steps) gave 126 to 134 ohm within 12.7 degrees at every
  corner and band edge, with 0.67 to 0.70 efficiency (combiner_ac). With it
  the whole circuit gave 5.14 dBm at ss_hot and 5.06 dBm at ss_cold, which
  met pout_bt, but the branch skew over the 30 fixed seeds rose from 1.46
  to 1.70 degrees (1.69 in a 10 ns run, so not a settling effect), above
  the 1.5 degree limit (CI run on a clean clone, schematic), with two
  samples at -4.3 and +4.5 degrees. With the first network the same seeds
  give 1.46 degrees again. The mechanism was not isolated, because turning
  off the mismatch of one block changes the random draws of all the others.
  The first network was restored, so pout_bt stays open at the slow
  corners.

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

2.6 Zero path that never conducts
  The second drive path made the zero states with a series pair of zero
  switches whose gates toggle once a cycle, but each zero switch turned on
  only after the outgoing pull-down had been sensed off through an inverter,
  and its cascoded driver on vbst took 70 to 150 ps to rise. The two zero
  gates were never high together at 2.44 GHz, so the drains floated in the
  zero states. At tt the whole circuit still gave +7.2 dBm, but the
  outphasing law missed by 2.8 dB (row function_tt). The fix retargets vbst
  so that a plain gate on vbst drives each zero switch, and sets
  break-before-make by the skew of the stage's last gates instead of sensing
  it (see 2.10 and 2.11).

2.7 Late up switch from sensing through a NAND
  A pull-up that waited for its own drain's pull-down through an inverter
  and a NAND turned on 20 to 50 ps late, which cost up to 10 dB of third
  harmonic in an ideal-drive experiment.

2.8 Miller kick on a sense inverter
  An 8 um sense inverter was kicked to 1.67 V through the gate-drain
  capacitance of the switch it watched. A 16 um inverter holds its node.

2.9 Duty distortion in the complement path
  The pass-gate complement of a phase stretched one half of the period at
  ss_hot (228 against 198 ps), which made the plus and minus windows unequal.
  The splitter now uses inverters alone, two at fanout 2 for the true phase
  and three at fanout 1 for the complement, so both delays follow the
  corner together.

2.10 Decoded windows widened by the decoder's output gates
  The third drive path decoded the 120 degree windows ahead of the chains
  and drove each switch through a plain inverter. The decoder's NOR and NAND
  output gates ended each window 45 ps later than they began it, so every
  pull-up conducted for 163 degrees and the zero states at the drains shrank
  to 30 degrees (third harmonic -13.7 dBc at tt, schematic, scratch run).
  Resizing those gates balanced tt but not the slow corners (2.11).

2.11 Decoded windows lost at ss_hot
  At ss_hot the 120 degree commands of the third drive path left the decoder
  100 to 135 ps long with slow edges, and the two-inverter chains did not
  pass them (chain outputs stuck below 0.5 V, output -21 dBm, scratch run).
  The fourth drive path sends the four phases (t1, t2 and their complements
  c1, c2, each of 50% duty) through the chains and decodes them in the
  stage's last gates: NAND2 for the pull-ups, NOR2 for the pull-downs and a
  cascoded NAND2 on vbst for each zero switch.

2.12 Zero pair on while a pull-down was still on
  In the third drive path the zero gate rose one gate delay after its command
  fell while the pull-down gate fell two delays after it, so the zero pair
  and a pull-down conducted together for about 30 ps each cycle. The keepers
  then pulled vmid 50 to 80 mV low. The decoded last gates of 2.11 remove the
  extra inversion.

2.13 Duty compression at ss_hot
  From the splitter to the stage each phase first passed an enable NAND and
  two chain inverters, an odd number of inversions. At 1.08 V and 85 C the
  PMOS is weaker against the NMOS than at tt, so every rising edge lagged and
  t1 was high for about 151 of 410 ps (scratch run). The enable now sits in
  the first gate of the splitter, which leaves only the two chain inverters
  between splitter output and stage, and the loss fell to about 15 to 25 ps. The plus and minus states still
  shrink and the zero states widen to about 81 to 92 degrees at the slow
  corners, which fails rows function, pout_bt, hd3_bt and hd3_dect there
  (runs/signoff-2026-12-20.txt). It is not fixed.

2.14 Drive current above the limit
  In the fourth drive path each chain output drives one input of three last
  gates, about 680 fF, and the whole circuit draws over 60 mA at tt against
  the 35 mA limit. Halving the last gates and the chains brought the current
  to 38 mA with vbst from a source, but the windows collapsed (zero state
  120 degrees, scratch run), so the sizes were kept. It is not fixed.

2.15 Mid-rail buffer starting inside the drive benches
  mid_en rose 100 ps into the drive benches, so the mid-rail buffer started
  from its off state during the 6 to 16 ns runs and its PMOS follower pulled
  vmid about 50 mV low. mid_en is now high from the operating point in those
  benches, and the startup bench shows the edge.

2.16 Glitch when en rises
  The four enable NAND gates of the splitter have different sizes, so en,
  which arrives through 1 kohm with a 100 ps edge, released the true and
  complement phases at different times. For about 100 ps after en rose, t1
  and c1 were both low, which turned on both pull-downs, and the first
  minus state then lifted a drain from ground while its zero switch was on.
  That kicked the zero gate 0.24 V above vbst, 1.68 V from gate to bulk at
  ff_cold. Two inverters now sharpen en inside the decoder.

2.17 Shared enable gate in the splitter
  A splitter whose true and complement paths both started from one enable
  NAND removed the glitch of 2.16, but its single true-path inverter at
  fanout 4 raised the branch skew to 1.76 degrees (30 samples) and the law
  error at tt to 0.98 dB. It was replaced by the enable buffer of 2.16.

2.18 Zero states that widen at the slow corners
  The bench lastdrv runs both stages with their chains fed from sources, so
  the splitter takes no part, and prints the delay of each end of a zero
  state from the chain outputs. With the stage of the first cut the end
  lags the start by 1.3 ps at tt, 34.7 ps at ss_hot, 39.9 ps at ss_cold and
  -10.2 ps at ff_cold, and the zero states are 64, 92, 96 and 53 degrees
  wide (``make lastdrv``, runs/lastdrv-2026-12-20.txt, schematic). Two
  causes add. At the gates, the zero switch turns on from vbst (45 ps after
  t1 at tt, 52 ps at ss_hot) and the up and down switches from vdd (29 and
  38 ps at tt, 48 and 61 ps at ss_hot), so their offset moves by about
  14 ps. At the drains, the start of a zero state is carried by the load
  current once the outgoing switches release, and its crossing moves only
  from 56 ps (tt) to 61 ps (ss_hot), while the end is driven through the up
  and down switches against the load current, and its crossing lags those
  gates by 25 ps at tt and 41 ps at ss_hot. Three redesigns of the last
  drivers (2.19 to 2.21) and a chain pair with a passive delay (2.22) were
  tried on a scratch copy of that deck, and none holds the width, so the
  first-cut stage is kept and the third-harmonic, output-power and law rows
  stay open at the slow corners.

2.19 Zero gate charged from vdd through a blocking NMOS
  The first redesign kept the NAND and NOR last gates and charged each zero
  gate from vdd through an NMOS with its gate on vbst, topped up from vbst
  through a PMOS whose cascode sat on vmid. The blocking NMOS stops at vbst
  less a threshold (about 0.9 V) and the cascode lets the top-up start only
  above about 1.0 V, so the zero gates stalled near 1.0 V, the pair barely
  conducted and the zero states were 67 to 95 degrees wide at tt with the
  drains 0.24 to 0.29 V above vmid in the zero state.

2.20 Decode gates ahead of last inverters
  The second redesign decoded the phases in small NAND and NOR gates and
  drove every switch from an inverter at fanout 3 to 4, to take the chain
  load under 150 fF. Each NOR, with two PMOS in series, had to charge an
  up-switch inverter and a zero driver (about 160 fF) within the 137 ps plus
  state. It never did, the up gates fell only to 0.55 V and the drains
  stayed near ground. With NOR devices wide enough to switch, the zero
  states were 100 to 115 degrees wide at tt.

2.21 Front inverters with NAND last gates
  The third redesign put one NMOS-driven and one PMOS-driven stage in every
  path to a switch turn-on: front inverters and NAND gates on the chain
  outputs, NAND last gates for the up and zero switches and inverters for
  the down switches. The zero gates were charged from vdd and topped up
  from vbst through a PMOS cascode with its gate on vss. Tuned at tt it gave
  63.7 degrees and -27.2 dBc with 25.6 mA in the deck (3.6 mA of it from
  vbst), against 36.6 mA for the first cut in the same deck. At ss_hot and
  ss_cold the zero states grew to 105 and 103 degrees (-8.5 and -7.1 dBc)
  and at ff_cold they shrank to 54.6 degrees, a wider spread than the first
  cut, because the weaker drivers leave slower gate edges. Turning the load
  25 to 34 degrees inductive or 12 to 27 degrees capacitive with other series
  capacitors left ss_hot at 84 to 93 degrees, and four-stage chains with
  sharper edges gave 81 to 85 degrees at the slow corners and 50 at ff_cold
  for 49 mA in the deck. Holding the width needs a width that does not
  follow the drive speed, such as a loop that senses the zero state at the
  drains and trims the delay of the t2 and c2 chains. It is not built.

2.22 Chain pair with a passive delay
  The end of a zero state follows the transistor speed and its start does
  not, so a pair of chains was tried in which the t1 and c1 chains carry two
  sections of an inverter loaded by a resistor to vmid (a small copy of a
  switch turning on against the load current) and the t2 and c2 chains two
  sections of an inverter driving a cap_cmim through an rppd. The passive
  delay grows only 1.21 times from tt to the ss corners against about 1.55
  times for the transistor delay, so about 80 ps of each would cancel the
  35 to 40 ps drift. The transistor sections alone took 249 ps at tt,
  384 ps at ss_hot and 170 ps at ff_cold (scratch deck), and the RC sections
  did not settle within the 205 ps half period (their nodes swung 0.24 to
  0.58 V and the chain output stayed low). Settling needs about 30 ps per
  section, which makes the passive share of each section too small, so the
  scheme was dropped. The first-cut zero driver with a strong vdd
  pre-charge added ahead of a 12 um vbst pull-up, behind four-stage chains,
  gave 62.9, 83.2 and 51.9 degrees at tt, ss_hot and ff_cold, no better.

2.23 Wider input buffers and splitter for branch skew
  With every device of the input buffers and the splitter twice as wide,
  the branch skew over the 30 fixed seeds was 1.48 degrees at tt against
  1.46 before, while the supply current rose by 6.4 mA and the zero states
  at tt widened from 61.5 to 65.8 degrees (signoff sim, schematic). The skew
  comes from the chains and the stage, so the change was undone.

2.24 Overlap at the handovers
  dead_min_ps is negative in every peak run of the first-cut stage: -19 ps
  at tt, -36 ps at ss_cold and -9 to -35 ps at the crossed corners. The zero
  gate starts to rise before the outgoing up switch is off. Each redesign of
  2.19 to 2.21 moved the overlap between handovers without removing it at
  every corner. It is printed, not judged, and stays open with the width
  drift of 2.18.

2.25 Third harmonic under mismatch at tt
  Over 30 fixed mismatch seeds of peak_bt at tt the third harmonic has a
  mean of -28.7 dBc and a sigma of 2.9 dB, and two samples reach -21.7 and
  -22.3 dBc (``make mismatch``, runs/mismatch-2026-12-20.txt, schematic). The
  zero states have sigmas of 1.7 and 2.7 degrees in the two branches,
  because nothing but the matching of the drive paths sets their width. It
  is listed in signoff/pending with the corner drift of 2.18.

2.26 Branch skew at the slow corners
  The skew bench had run its 30 samples at tt alone (1.46 degrees). Run at
  every corner, the first cut gave 2.32 degrees at ss_cold over 29 samples,
  the 30th failing its operating point (signoff sim, schematic). On a
  scratch copy of the skew deck at ss_cold, each device of one branch was
  moved in turn by one sigma of its length (2 nm) or of its threshold. The
  length of the PMOS devices carried about three quarters of the variance.
  The kit draws one 2 nm length error a device whatever its width, and a
  minimum-length PMOS changes its current by about 2% for it, so each
  PMOS-driven edge moves by about 2% of its own delay and no width reduces
  that. The ph2 input buffer led (0.76 and 0.71 degrees for its two PMOS),
  then the splitter and the chains. A 1 ps delay at the ph2 pin of one
  branch moved the skew by 1.04 degrees and one at the ph1 pin by -0.47,
  where the pulse geometry alone gives 0.44 for each. With 54 to 58 ps
  chain edges (20 to 80%) at the stage inputs at ss_cold, the load current
  sets part of each zero-state start, so a branch whose zero states are
  narrower also shows a phase error.

  Five changes were tried on the 30 fixed seeds (scratch decks unless
  named, schematic):

  - Front end (input buffers, splitter, first chain inverter) at 0.2 um
    with the PMOS 1.55 times wider: 3.63 degrees at ss_cold. The slower
    edges cost more than the smaller length error saved.
  - Input buffers taken out of the branch, the pins driving the splitter:
    2.53 degrees at ss_cold.
  - Zero-gate pull-ups three times wider: the pin figures fell to 0.49 and
    0.15 degrees per ps, but the sigma stayed at 2.47 degrees at ss_cold,
    and at tt the zero states grew to 77 degrees with -15.8 dBc and 45 ps
    of overlap.
  - Chains twice as wide: 1.70 degrees at ss_cold over 27 samples (pin
    figures 0.76 and -0.04 degrees per ps), with 62 degrees and -34.5 dBc
    at tt and 67.0 mA.
  - Chains twice as wide, no input buffer in the branch, and a splitter
    twice as wide whose complement NAND is four times and its second
    inverter three times the first cut, to hold the tt zero state at
    61 degrees: 1.18, 1.75, 1.91 and 0.74 degrees at tt, ss_hot, ss_cold
    and ff_cold (signoff sim with ``rshunt=1e12``, see below), and +5.03 dBm
    and -17.7 dBc at ss_hot in the 2.44 GHz range.

  None reaches 1.5 degrees at ss_cold, and none is kept. Every variant
  with sharper complement edges also lifts the drain-source voltage of the
  zero-gate pull-ups over the 1.5 V of vbst_ds_bt at ff_cold: 1.513 V for
  the last one, 1.508 V with the input buffers kept and 1.501 V with the
  chain pull-down of the first cut, against 1.493 V. The worst moment is
  the first minus state after en rises, when c1 and c2 fall together and
  their edges pull g_za to -73 mV (-53 mV in the first cut) under a vbst
  still at its idle level.
  A chain three times as wide gave no gain in the summed sensitivities
  (1.31 against 1.32 degrees). What is left is the 2% per PMOS-driven edge
  along the ph2 path and the load current's share of each zero-state start,
  which is the width drift of 2.18, together with the zero-gate stress.

  One of the 30 samples at ss_cold (seed 21) fails its transient operating
  point, so the row is not measured there. The failures come with the
  mismatch outside the branches, because 30 samples with mismatch in the
  branches alone all converged. ``rshunt=1e12`` lets them converge, but on
  the chains-twice variant it moved the supply current at tt from 67.0 to
  78.8 mA, so it changes the state the circuit starts in and is not used.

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

4 Internal rails
================

4.1 Error amplifier on the middle of the replica chain
  The mid-rail buffer's error amplifier first drove the middle of the
  replica chain, so the vmid offset was the chain's current imbalance over
  the amplifier's gm. It drives the chain's top PMOS now, with its load PMOS
  matched to the chain PMOS, which removed a 4 to 6 mV systematic error.

4.2 Starved replica chain at ss_cold
  The PMOS threshold at ss_cold is close to VDD/2, which starved the replica
  chain and left 41 degrees of phase margin. A wider replica with the PMOS
  wells tied to their sources restored 70 degrees.

4.3 Loop probe outside the loop
  A loop-gain probe at the buffer's port measured no loop at all, because
  the followers and the reservoir share that node. The core cell now keeps
  the follower sources apart from vmid so the probe sits inside the loop.

4.4 Comparator too slow at ss_cold
  A StrongARM latch clocked at 2.44 GHz did not resolve at ss_cold. The pump
  decides at half the clock rate behind a preamplifier that lifts the common
  mode.

4.5 Divider that would not toggle
  A static divide-by-two failed to toggle at ss_hot. Its dynamic
  replacement left a floating output that broke the operating point at
  ss_cold, fixed with a bleed resistor, and saw 1.57 V drain-source at
  ff_cold from clock feedthrough, fixed with small capacitors on its floating
  nodes.

4.6 vbst runaway during start-up
  At ss_cold both comparator inputs began below threshold, the decision
  followed the latch offset and vbst ran away. A hold stops pumping until
  vmid can be compared, and vmid is grounded while the buffer is off so that
  vbst cannot chase a floating vmid.

4.7 Pump that can only add charge
  With a 200 pF reservoir vbst sat 44 mV high when unloaded, because the pump
  can only add charge. The reservoir grew to 400 pF and a 150 uA bleed,
  enabled by the same decision, takes charge away.

4.8 Tap moved by the comparator kickback
  The first level shift for the VDD/2 + 0.78 V target left the tap at about
  11 kohm with only the preamplifier input on it. The latch kickback moved
  the tap by up to 30 mV at the sampling instant, and under the zero-gate
  load at ss_hot the pump started only 64 mV under the target. Capacitors
  from vbst to the tap and from the tap to ground, in the small-signal ratio
  of the shift, hold it now.

4.9 Pump weaker than the zero-gate load
  With 5.6 pF flying capacitors the pump delivered 4.9 mA at ss_hot with
  vbst at 1.21 V, against 5.8 mA drawn by the four zero-gate inverters, and
  vbst fell 140 mV in 40 ns. The flying capacitors, their switches and the
  last drivers were scaled by 1.5. The reservoir grew to 800 pF, because a
  burst of two to four of the larger transfers lands before the comparator
  sees the first.

4.10 Latch memory from a short reset phase
  The divided clock keeps the comparator in evaluation for 0.60 ns of each
  0.82 ns period at ss_hot, which leaves 0.22 ns for reset. The latch kept
  part of its last decision, so the pump started 27 mV (at the tap) under
  vmid and stopped 19 mV over it, and vbst jumped 55 mV in one burst during
  start-up. The comparator alone, with an ideal clock, showed 1.5 mV.
  Reset and equalizing devices of twice the width bring the hysteresis
  under 2 mV at ss_hot, ss_cold and ff_cold.

4.11 Start-up run over its time budget
  The start-up bench needs about 8 CPU minutes for its 400 ns at tt and at
  the ss corners, and 12.6 at ff_cold, against about 6. vmid alone, with the buffer
  driving only its reservoir, settles within 1% 290 to 320 ns after mid_en
  at ss_cold and ss_hot, because it overshoots by 20 to 27 mV, so the run
  cannot be made shorter. Not fixed.

4.12 Pump input current near three times its output
  Under the zero-gate load the pump draws 2.8 to 2.9 times its output
  current from vdd, against 2 for an ideal doubler. The bottom-plate
  drivers draw 22 to 31% more than the charge switches, the switch-gate
  drivers take about 1 mA, and the clock, divider and comparator take
  about 1.4 mA whether or not the pump runs. Not fixed.

4.13 Transfer-switch gate kicked above vbst at the first transfer
  The operating point leaves both coupled transfer-switch gates at vbst,
  because nothing pulls either one down while the pump is stopped. The
  first rising driver after mid_en then lifted its gate to 2.35 V, and the
  transfer switch saw 1.94 V of gate oxide stress at tt until the latch
  restored it about 1 ns later. Both drivers are now held high while
  mid_en is low, so the first edge takes a gate down from vbst, and the
  worst oxide stress on the transfer switches is 1.37 V at tt and 1.49 V
  at ff_cold.

4.14 Coupled switch gates kicked above vbst from the operating point
  The peak benches start with mid_en high from the operating point, which
  again left both gates of each coupled pair at vbst. At ff_cold the first
  transfer, 8.7 ns into the run, put 2.09 V of gate oxide on the charge-gate
  latch and 1.99 V on a transfer switch. An idle pump drifts to the same
  state, so the first transfer after a long idle would do the same. A
  100 kohm resistor across each coupling capacitor now sets the idle state,
  with the gate behind a low driver at ground. The vboost devices then see
  at most 1.52 V of gate oxide and 1.44 V drain-source at ff_cold, and
  1.43 V and 1.41 V at tt.

4.15 Zero-gate overshoot hidden behind the vboost kick
  With the vboost kick gone, the worst vbst-domain oxide stress at ff_cold
  is 1.68 V on the zero switches of the stage, whose gate g_zb rises 0.22 V
  above vbst about 0.5 ns after en. It is 1.56 V at tt. The cause was the
  glitch of 2.16 in the decoder, and the enable buffer described there
  fixed it.

4.16 vbst low under load at ff_cold
  At ff_cold vbst ran 52 to 58 mV under its target at the end of the peak
  run. vmid sags by up to 38 mV as the stages start, the level shift passes
  that on with a gain of about 1.2, and the DC threshold was already 16 mV
  under the target at ff, so the pump started late and vbst was still
  recovering at the end. Raising the threshold trades this against the idle
  error, because an idle burst lifts vbst about 25 mV over the threshold.
  With xrls at 10 kohm the loaded error at ff_cold fell to 35 mV, but the
  idle error at ss_cold rose to 53 mV. xrls is 9.4 kohm now, which puts the
  DC threshold within 8 mV of the target and leaves 46 mV for both. The
  margin stays small until the idle burst or the vmid gain of the shift is
  reduced.

4.17 Leaner pump with a 200 pF reservoir, not taken
  A second pump was built: two 3 pF flying capacitors, switch gates that
  swing only 0 to vdd, a comparator that samples over a whole half of the
  divided clock and is cleared before every window, a bleed of 150 uA
  while no transfer is asked for, and a 200 pF reservoir. It held vbst
  within 20 to 32 mV under the zero-gate load and kept every vbst-domain
  device under 1.53 V of oxide and 1.27 V drain-source at the four corners
  (its own load bench). It did not reach the other aims. The pump input was
  2.5 to 3.0 times its output (2.6 at tt, the bleed included), an idle burst
  lifted vbst 31 mV at tt and ff_cold, and the start-up bench still took
  8 to 11 CPU minutes. Its idle error of 30 to 33 mV sits at the edge of the
  2% band of the start-up figure, so vbst left the band again near the end
  of every record and the settling time followed the record length (345 ns
  at tt and 355 ns at ss_cold in a 360 ns run, and a failed figure at
  ss_cold in one run). On the way, eight faults were met and mended: a
  comparator window too short to resolve, 400 ps sequencing edges, a
  multiplexer fed from the flip-flop's inner node, a latch that held an
  unresolved decision and ran vbst to 1.45 V at ss_hot, a flip-flop clocked
  before late decisions, a window that never opened at ss_hot, a bottom
  plate lifted 0.3 V by its recharge current, and vbst stuck 37 mV high
  after the vmid overshoot, which the bleed fixed. Because the start-up
  figure would rest on the record length, the first-cut pump is kept, and
  the 800 pF reservoir, the pump ratio and the burst stay open.

4.18 Mid-rail buffer start-up
  vmid stays at ground for 50 ns at tt and about 100 ns at ss_cold after
  mid_en, while the error amplifier output slews its Miller capacitor and
  the follower gates with a 7 uA tail, and then overshoots by up to 23 mV at
  ss_cold (scratch deck of the buffer and two stages). Presetting the
  amplifier output removed the dead time but left 14 to 40 mV of overshoot
  that took over 100 ns to recover, and a faster reference, twice the bias
  or half the degeneration each gave 30 to 40 mV. Holding vmid at VDD/2
  with a divider while disabled let the PMOS follower pull vmid 66 mV low at
  enable. None was kept, so the start-up bench must run about 400 ns.
