.. ---------------------------------------------------------------------------
.. design_review.rst  plan review findings and their coverage
.. ---------------------------------------------------------------------------

=========================
skyvane design review
=========================

1 Findings before design
========================

The plan (revision 1) was reviewed before any circuit existed by reviewers who had
only the requirements and the plan. Each finding below was shown with a worked
failing case. Revision 2 of the plan carries every fix, and the last column names
the bench or row of this project that covers the case. Rows are those of
``signoff/skyvane.toml`` and its locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With Q = 8, k = 0.75 and only the secondary tuned, a resistive primary
       limits the combiner to about 0.52, so ss_hot gives +5.2 to +5.5 dBm on
       the schematic against +5 dBm after extraction.
     - serious
     - A fixed cap_cmim series capacitor in each primary leg, the bank retuning
       the secondary. Design load about 140 ohm within 15 degrees of resistive.
     - rows pout_bt and pout_dect; load_a_deg, load_b_deg and combiner_pct
       printed by peak_bt and peak_dect
   * - DR2
     - Two 70 um switches to vmid make a 37 ohm zero-state path against 16 ohm
       through up and down, giving -22.5 dBc third harmonic at ss_hot and a
       0.56 dB gain error at -14 dB of outphasing.
     - serious
     - One zero switch across the drains, its path within 20% of up plus down,
       with small keepers to vmid.
     - rows hd3_bt, hd3_dect, function and model_agree
   * - DR3
     - Break-before-make decoded ahead of chains of 2, 3 and 4 stages skews by
       -13 to +17 ps against a 3 to 10 ps dead time, so the drains overlap
       (about 23 mA into vmid) or the zero state is 15 degrees off.
     - serious
     - Five chains of equal stage count and taper. The interlock sits in the
       last inverters, which turn a switch on only after the outgoing gate is
       sensed off.
     - rows hd3_bt and hd3_dect; dead_min_ps, dead_max_ps, zero_a_deg and
       zero_b_deg printed by the peak benches; the interlock fault (not built
       yet, listed in signoff/pending)
   * - DR4
     - Gate charge at 2.1 fF/um, taper overhead and a pump drawing twice its
       output give 35 to 38 mA against the 35 mA limit.
     - serious
     - Budget from gate charge, taper 4, switches about 25% smaller and the
       single zero switch of DR2 (28.9 mA planned).
     - row idd_bt
   * - DR5
     - In band 0 at ff_cold rfout swings 0.95 V peak. A bank node biased at VDD
       reaches 2.2 V, and one biased at vss turns its switch on.
     - serious
     - Off-state bank nodes biased near VDD/2 through rppd.
     - rows bank_oxide_bt, bank_ds_bt, bank_oxide_dect and bank_ds_dect
   * - DR6
     - A stopped phase with en high holds VDD across a primary, 63 to 82 mA a
       branch through its DC resistance.
     - serious
     - The primary series capacitors block DC. en is still sequenced low when
       the phases stop.
     - row halt (bench halt)
   * - DR7
     - A clamp that tracks threshold voltage lets vbst reach 1.8 to 1.9 V
       unloaded at ss_cold and sag under load at ff_cold.
     - serious
     - vbst regulated by a clocked comparator gating a doubler, first to
       1.25 VDD and since revision 3 to VDD/2 + 0.78 V (case S2-1).
     - rows startup, vbst_idle and vbst_load
   * - DR8
     - Clocking vboost from the ph1a buffer loads one phase path, costing 4 to
       7 ps, 3.5 to 6 degrees of zero state and up to 3 degrees of skew.
     - moderate
     - vboost has its own input buffer, and the other three phase pins carry an
       equal dummy buffer.
     - rows hd3_bt, hd3_dect, function and skew_sigma
   * - DR9
     - The zero-switch RC narrows every zero state by about 3.5 ps, always in
       the same direction.
     - moderate
     - The decoder sets about 57 degrees so the drains show 60.
     - zero_a_deg and zero_b_deg printed by the peak benches at every corner;
       rows hd3_bt and hd3_dect
   * - DR10
     - Four corners cost about 90 CPU minutes and the faults about 30 more, not
       70.
     - moderate
     - Every bench run under about 6 minutes, skew samples of 6 ns, one job per
       bench and corner.
     - CI wall time, recorded in runs/

2 Findings on revision 3
========================

Simulation of the first two drive paths showed that sg13_lv cannot carry the
plan's narrow pulses at 2.44 GHz. FO4 is about 70 ps at tt with 100 ps edges,
while a zero state lasts 68 ps. Revision 3 of the plan therefore sends only
wide signals through the chains, forms the zero states in the stage with a
series pair of zero switches (za, zb) whose gates toggle once a cycle, and
regulates vbst to VDD/2 + 0.78 V so that a plain inverter on vbst both level
shifts and stays within the stress limits. A reviewer who had no part in the
design was given the specification, revision 2 and the change, and worked the
cases below with small ngspice decks of the stage alone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-A
     - An interlock that senses the outgoing gate directly still costs a gate
       delay on each side of every zero state (54 ps at ff_cold, 110 to 114 ps
       at ss), so the zero pair conducts for at most 14 ps of the 68 ps zero
       state. With ideal drive at ss_hot the branch lost 10.5 dB of power and
       the third harmonic rose to -2 dBc. With the interlock removed every
       figure improved, so a planted fault removing it could never fail a
       row.
     - serious
     - Break-before-make is set in the decoder between wide edges of matched
       chains, a few ps of non-overlap, and the series path bounds any
       overlap that remains. The planted circuit fault shifts a chain edge
       instead.
     - rows function, hd3_bt, hd3_dect, pout_bt and pout_dect; dead_min_ps
       printed by the peak benches; the chain-edge fault (not built yet,
       listed in signoff/pending)
   * - R3-B
     - At vmid + 0.78 V a 130 um pair is 1.31 to 1.80 times the resistance of
       up plus down, against the plan's 20%.
     - moderate
     - za and zb about 195 um each (ratios 0.87 to 1.20).
     - rows hd3_bt, hd3_dect and model_agree
   * - R3-C
     - The stacked sensing devices and zero drivers bring the supply current
       to 35.5 mA with the 195 um pair.
     - moderate
     - Plain last inverters (R3-A) bring the chain cost back to about 3 mA a
       branch. Table 4.3 is recomputed for the chosen drive.
     - row idd_bt
   * - R3-D
     - out_a rising while za is on kicks g_za up to 1.54 V at ff_cold, so the
       zero driver's NMOS sees 1.55 to 1.59 V with vbst 50 mV high.
     - moderate
     - Cascode only the pull-down of the zero-gate driver, with its gate at
       VDD, which leaves the rising edge as it is.
     - rows vbst_ds_bt and vbst_ds_dect
   * - R3-E
     - Keepers gated by the slow zero gates still conduct while the drains
       move to a rail, so 0.08 to 0.15 mA a branch flows into vmid.
     - moderate
     - Gate the keepers from earlier, faster nodes, or size the buffer to
       sink 0.3 mA and show its loop and error at that load.
     - rows midbuf_pm and startup; vmid error printed by startup

3 Findings from a second reading of the plan
============================================

A second review read the plan and the specification without simulating. Of its
three cases, two held for the circuit and are fixed, and the third concerns the
control logic, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S2-1
     - With vbst at 1.25 VDD, a gate on vbst puts 1.65 V across the off device
       at ff_cold, above the 1.5 V drain-source limit, and a vbst 50 mV high
       puts 1.70 V on a gate oxide. No row held the stress, so sign-off could
       pass an overstressed part.
     - serious
     - vbst is regulated to VDD/2 + 0.78 V (1.44 V at 1.32 V), the zero-gate
       pull-down is cascoded from vdd, and the stress figures of the peak
       benches are binding rows of this project at every corner.
     - rows vbst_oxide_bt, vbst_ds_bt, vbst_oxide_dect, vbst_ds_dect,
       vbst_idle and vbst_load
   * - S2-2
     - Settling measured against the last simulated value lets a rail that is
       still far from its target, or settles to the wrong voltage, pass the
       start-up row.
     - serious
     - Settling is measured to VDD/2 (1%) and to the vbst target (2%), and the
       start-up figures fail when either rail ends outside its band.
     - row startup; tests of the start-up figures in ``tests/test_post.py``
   * - S2-3
     - txctl waits a fixed 32 clock cycles after mid_en, but vboost is clocked
       by ph1a, so a radio that starts its phases with en would raise en on
       an unboosted vbst.
     - serious
     - Rule for txctl: every phase must toggle from before tx_req rises until
       en has fallen, or txctl takes a phases-running input that gates its
       wait and en. txctl is not built yet.
     - ``txctl`` row of ``signoff/pending``
