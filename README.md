# skyvane

skyvane is a dual-band outphasing Class-D transmit driver on IHP SG13G2 (sg13_lv devices, one 1.2 V rail). It drives 50 ohm at 1.89 GHz (DECT) and 2.44 GHz (Bluetooth EDR). Two constant-envelope branches each take a pair of phases 60 degrees apart and drive a differential three-level Class-D stage. Each drain steps between VDD, VDD/2 and ground, so the differential drain voltage has no third harmonic. The two branches feed the primaries of a series transformer combiner, whose secondaries add in the 50 ohm load, so the output amplitude follows cos(theta/2) of the outphasing angle theta. A cap_cmim bank on the secondary, switched by resistor-biased lv NMOS devices, retunes the combiner between the two ranges.

```
 ph1a ph2a                                                   vdd_pa
   |    |                                                      |
 [inbuf][inbuf]->[decoder]->[predrv x4]->[stage A]-a1,a2-||-[T_A]--+
                     ^ en                    ^ vmid ^ vbst          | series
 ph1b ph2b           |                       |      |               | secondaries
 [inbuf][inbuf]->[decoder]->[predrv x4]->[stage B]-b1,b2-||-[T_B]--+--[bank]-- rfout (50 ohm)
                                             |      |                   ^ band
                              mid_en->[midbuf]      [vboost]<-[inbuf]<-ph1a
                                      vmid = VDD/2  vbst = VDD/2 + 0.78 V
```

Each stage has a PMOS pull-up and an NMOS pull-down on each drain and a zero path across the drains made of two series NMOS (za, zb). za is on except in the minus state and zb except in the plus state, so the pair conducts only in the two zero states while each of its gates toggles once a cycle. The zero gates swing to vbst, which a regulated charge pump holds at VDD/2 + 0.78 V. The mid-rail buffer holds vmid at VDD/2 for the small keepers that set the common mode of the zero state.

A 60 degree zero state at 2.44 GHz lasts 68 ps, about one FO4 delay of sg13_lv, so no narrow pulse travels through the drive path. The decoder splits each phase into a true and a complement phase of 50% duty (t1, t2, c1, c2), four equal chains carry them, and the stage's last gates decode them: a NAND2 for each pull-up, a NOR2 for each pull-down and a cascoded NAND2 on vbst for each zero switch. Each last gate turns its switch off faster than on, which sets the break-before-make. With en low the true phases are held low and the complements high, which parks the stage in the minus state with its zero switches off. The series capacitors of the primaries keep every static state free of DC current.

## 1 Results

RESULTS_TABLE

## 2 Commands

The project needs `signoff`, the project's sign-off tool, on the PATH, with ngspice 45 and the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with NumPy. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in `signoff/pending`.

The main job runs the whole circuit at the typical corner in the 2.44 GHz range and prints output power, drain efficiency, third harmonic and supply current:

```
make peak
```

The tests (pytest on the measurement code, then `signoff run` on every configuration in `signoff/`) are run by:

```
make check
```

`.ci/run` installs pytest, runs `make check`, prints `signoff/pending` and fails on `SIGNOFF FAIL`.

## 3 Repository

The table below lists where each part lives.

| path | contents |
|------|----------|
| `spice/` | one block a file (inbuf, decoder, predrv, stage, midbuf, vboost, bank, combiner) and the levels above them (branch, skyvane) |
| `bench/` | ngspice testbenches, one per bench of `signoff/skyvane.toml` |
| `skyvane/` | waveform measurements (`measure.py`) and the benches' figures (`post.py`) |
| `tests/` | pytest tests of the measurement code; `tests/cases/` holds their inputs |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `doc/` | design review, design failures |
| `runs/` | recorded runs |
