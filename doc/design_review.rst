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

4 Findings on the first transistor cut
======================================

The first cut was run whole on a clean clone and its waveforms were read at
tt and ss_cold. Its findings (R4-1 to R4-9) and the six cases of a further
review of revision 4 of the plan (DR11 to DR16), which used hand models and
small decks of single devices, two last drivers with their switches and
five-inverter chains, are listed below. Unless a row names a recorded run,
its figures come from single ``signoff sim`` runs on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - On a clean clone the start-up bench ran past its 15 minute limit at tt
       and ff_cold while the other benches shared the 8 cores (1603 s wall
       time, SIGNOFF FAIL).
     - serious
     - Every bench run is kept under 6 CPU minutes and its time limit at three
       times its longest run. func stops each angle at 5.5 ns, and the
       start-up bench runs at the simulator's default relative tolerance,
       which halves its CPU time (305 s at tt, 242 s at ss_cold) and moves
       its figures by at most 6.4 ns and 1.0 mV (ss_cold).
     - CPU time of every bench, recorded with the CI run in runs/
   * - R4-2
     - The zero states are 61 degrees wide at tt, 81 to 92 at the slow corners
       and 51 to 55 at ff_cold.
     - serious
     - Not fixed. The bench lastdrv shows that the end of a zero state lags
       its start by 1.3 ps at tt, 34.7 ps at ss_hot, 39.9 ps at ss_cold and
       -10.2 ps at ff_cold. About 14 ps of the change comes from the gates
       (DR11) and the rest from the drains, where the start is carried by the
       load current and the end is driven against it. Three redesigns of the last
       drivers and a chain pair with a passive delay did not hold the width
       (``doc/failures.rst`` 2.18 to 2.22).
     - ``make lastdrv`` (runs/lastdrv-2026-12-20.txt); rows hd3_bt, hd3_dect
       and function (open, in ``signoff/pending``)
   * - R4-3
     - Supply current is 60.9 mA at tt against 35 mA.
     - serious
     - Not fixed. Drivers at fanout 3 to 4 brought the stage and its chains
       from 36.6 to 25.6 mA in the deck, but widened the slow-corner zero
       states to 103 to 105 degrees (``doc/failures.rst`` 2.21).
     - row idd_bt (open)
   * - R4-4
     - dead_min is -19 ps at tt and -36 ps at ss_cold, which shorts vdd_pa to
       vss through the zero pair at every handover.
     - serious
     - Not fixed with the stage of the first cut. It is printed by both peak
       benches.
     - dead_min_ps printed by peak_bt and peak_dect
   * - R4-5
     - In the zero state both drains sit near 0.8 V at tt, not at VDD/2.
     - moderate
     - Not fixed. The zero gates draw their channel charge from the drains as
       they rise, and zmid, charged to vbst less a threshold, shares into the
       drains. Keepers cannot restore 1.3 pF within a 68 ps zero state.
     - zero_cm_mv printed by peak_bt and peak_dect
   * - R4-6
     - The primary load is 173 to 196 ohm at 32 to 49 degrees from resistive.
     - serious
     - Those figures were taken at the transformer primary, behind the series
       capacitors. At the drains the network gives 148 to 164 ohm in the
       2.44 GHz range and 112 to 135 ohm in the 1.89 GHz range, within 10
       degrees. A retuned network with 126 to 134 ohm met pout_bt at the slow
       corners but raised the branch skew over the limit, so it was not kept
       (``doc/failures.rst`` 1.5 and 1.6).
     - bench combiner_ac; load_a_ohm and load_a_deg, now at the drains,
       printed by the peak benches; rows pout_bt and pout_dect
   * - R4-7
     - vbst has an 800 pF reservoir, about 0.53 mm2 of cap_cmim.
     - moderate
     - Not fixed. A pump with a 200 pF reservoir held vbst within 32 mV under
       load, but its idle error sat at the edge of the start-up band, so the
       settling figure followed the record length, and its input was still
       2.6 times its output. The first-cut pump is kept
       (``doc/failures.rst`` 4.17).
     - bench vboost_load; rows vbst_idle and vbst_load
   * - R4-8
     - Branch skew sigma is 2.32 degrees at ss_cold against 1.5 over 29
       samples (1.46 at tt).
     - serious
     - Not fixed. A faster drive path reached 1.91 degrees but lifted
       vbst_ds_bt over 1.5 V (``doc/failures.rst`` 2.26).
     - row skew_sigma at every corner
   * - R4-9
     - hd3_dect is -25.3 dBc at tt and -25.0 dBc at 1.881 GHz.
     - moderate
     - Not fixed. The retuned network of R4-6 gave -26.5 dBc at tt but was not
       kept. The band edges of the network are covered by combiner_ac, and
       the stage width drift (R4-2) is what is left.
     - row hd3_dect
   * - DR11
     - A zero state starts on a zero switch turning on from vbst and ends on
       an up and a down switch turning on from vdd. Their offset moves by 21
       to 44 ps over the corners.
     - serious
     - Tried: zero gates charged from vdd first, and paths with one
       NMOS-driven and one PMOS-driven stage to every turn-on. The gate part
       of the offset was reduced, but the drain part remained
       (``doc/failures.rst`` 2.19 to 2.21). Not fixed.
     - bench lastdrv at every corner; rows hd3_bt and hd3_dect (open)
   * - DR12
     - Width error and extra zero-path resistance add in the third harmonic.
     - serious
     - Budgeted together. The pair is kept at 195 um (0.87 to 1.20 times up
       plus down).
     - rows hd3_bt and hd3_dect
   * - DR13
     - A zero pair of twice up plus down bends the law 0.6 to 0.8 dB under
       cos(theta/2) at 157 degrees, and func stopped at 150 degrees.
     - serious
     - func runs 0, 60, 120, 150 and 157 degrees. The pair stays 0.87 to 1.20
       times up plus down.
     - rows function_tt and function
   * - DR14
     - Each zero-gate pull-up is one PMOS from vbst, so it holds vbst across
       the off device (1.44 V at 1.32 V, more after a burst).
     - serious
     - Not fixed. The vbst-domain drain-source is 1.49 V at ff_cold on the
       locked corners, and the crossed case at ss, 1.32 V, -20 C puts 1.548 V
       across it because the level shift centres vbst only along the locked
       corners.
     - rows vbst_ds_bt and vbst_ds_dect at ff_cold; ``make crossed`` (ss at
       1.32 V); row crossed_vbst_level of ``signoff/pending``
   * - DR15
     - A 60 mV rule written per drain cannot hold, because the load current
       through half the pair moves each drain 93 to 106 mV from the common
       mode.
     - moderate
     - The rule holds the common mode (out_a + out_b)/2 in mid-zero.
     - zero_cm_mv printed by peak_bt and peak_dect
   * - DR16
     - func took about 7 CPU minutes for four angles of 11 ns.
     - moderate
     - Each angle of func stops at 5.5 ns and is measured over fewer periods.
     - CPU time of every bench, recorded with the CI run in runs/
