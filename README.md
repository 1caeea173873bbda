# sawless-sizer

sawless-sizer sizes, draws and signs off receiver base-band blocks on IHP SG13G2 with the thick-oxide devices sg13_hv_nmos and sg13_hv_pmos, rppd resistors and cap_cmim capacitors. The first block is a fully differential 2 MHz Rauch low-pass whose op-amp is a two-stage Ahuja-compensated amplifier with a class-AB output and a Degrauwe CMFB.

The tool builds gm/ID tables of the two HV devices with batch ngspice, sizes the block from a design file with equations on those tables, predicts its loop and small-signal figures at 21 corners, writes SPICE netlists from Jinja2 templates and Magic Tcl scripts that draw each cell with the kit's device generators, and runs Magic in batch to write the GDS. Today it sizes the Rauch network and the whole op-amp (differential path, Degrauwe CMFB and bias generator), predicts the loop, common-mode, noise, offset, supply and filter figures and the output common mode at the 21 study corners, writes the netlists of every cell, runs a testbench for every row of the specification on those netlists at the same corners and compares them with the prediction, and draws seven cells: the input pair, the C_A array, the bias generator, the CMFB, the op-amp core and the whole op-amp ahuja_ota, and the Rauch network. Sign-off judges the loop, noise and offset rows on their extraction. rauch_lpf is not drawn yet, so the rows of its benches are held to the schematics.

| Cell | Contents | Ports |
|---|---|---|
| ota_pair | NMOS input pair, ABBA common-centroid rows mirrored row to row, a dummy finger at each row end, closed p+ guard ring | inp inn dp dn tail vss |
| ota_ca | four Ahuja capacitors of cap_cmim units in two rows of columns (ABDC CDBA), ring of narrow dummy units, p+ substrate ring | outp outn bpp bnp bpn bnn vss |
| ota_bias | MR0 to MR23 in eight device rows, one per device type and length, each mirror interdigitated with its diode | iref vbt vbp vbpc vbatp vbn vbnc vbatn vdd vss |
| ota_cmfb | the four sense devices in one common-centroid row, the sinks, the two R_S strips side by side, the loads and their cascodes | outp outn vcm cmc vbt vbpc vdd vss |
| rauch_net | C1 as one cap_cmim array turned both ways, the two C2 arrays in one ring of narrow dummy units, R1 and R2 of both halves as rppd strips in one row with a dummy strip at each end, p+ ring | xp xn vgp vgn outp outn vss |

## Building

You need ngspice, Magic, Netgen and KLayout on the PATH, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 or newer, and `PYTHON_EXE` set to a Python that can import klayout.db, which runs the kit's KLayout LVS deck. Two commands do the rest:

```sh
make        # virtual environment, tables, design point, prediction, netlists in views/, layouts in build/gds/
make test   # unit tests and the project's own checks
```

`make test` runs about 890 tests, many of them ngspice runs of the benches, then the characterisation and the comparison at the 21 study corners. In `make test` on commit 7bc482d on 8 cores, pytest took 13 min 19 s (880 passed and 10 expected failures) and characterise 232 s. The whole of .ci/run, tables and sign-off included, took 22 min 29 s in the CI run of a clean clone of commit 1c04895, when pytest ran 682 tests. `make` creates `.venv` and installs the Python packages that the project imports (Jinja2, NumPy, Matplotlib, the PyPI build of KLayout's Python module, pytest). The netlists under views/ are generated files and are committed, and `make` rewrites them every time, so a stale copy shows up in `git diff`. Nothing under build/ is committed.

| Target | What it does |
|---|---|
| `make tables` | builds the gm/ID tables, the Pelgrom coefficients and the passive corner factors in build/tables/ |
| `make size` | sizes designs/rauch_2m.toml into the design point build/design/rauch_2m.json |
| `make predict` | writes the figures of the 21 study corners to build/predict/rauch_2m.csv |
| `make netlist` | writes the SPICE and CDL netlists of the eight cells to views/ from the design point |
| `make layout` | writes build/layout/CELL.tcl and build/gds/CELL.gds through Magic |
| `make guard-ring` | runs the KLayout guard ring rule on the GDS of every drawn cell that holds transistors (RING_CELLS in the Makefile) |
| `make lvs-klayout` | runs the kit's KLayout LVS deck on every drawn cell (CELLS in the Makefile) against its CDL view |
| `make characterise` | runs the benches on the netlists in views/ at the 21 study corners into build/characterise/rauch_2m.csv and holds every binding row at each of them |
| `make compare` | compares build/predict/rauch_2m.csv with the characterisation into build/compare/rauch_2m.csv |
| `make test` | builds, runs pytest, the guard ring rule, the KLayout LVS check, characterise and compare |
| `make wiring` | reads the wiring of nodes B and C back from the extracted ahuja_ota after sign-off (section Extracted wiring), not part of `make test` |
| `make bench` | prints the wall time and peak memory of `size` and `predict` with all cores and with one (studies/sizer_bench.py), a benchmark and not a test |
| `make study-ahuja-zeros` | prints the three-node loop model's margins with and without the Ahuja zeros |
| `make study-table-accuracy` | compares 240 random table lookups with direct ngspice operating points |

## gm/ID tables

`sawless-sizer tables` (or `make tables`) writes one ngspice deck per device, process section of cornerMOShv, temperature and length, runs them in parallel with one thread each and collects the results in one file per device and process corner, build/tables/DEVICE_CORNER.npz. Every deck runs in a folder of its own under build/tables/runs/ with a copy of the kit's .spiceinit. A deck that ngspice rejects, that prints an error, that writes no data or that is killed stops the command with a non-zero exit and a line that names the deck. `--jobs` sets the number of runs at a time (the Makefile passes `nproc`), and `--grid FILE` replaces any part of the grid below with the keys of a TOML file.

| Axis | Points |
|---|---|
| device | sg13_hv_nmos, sg13_hv_pmos, one finger of 5 µm (stored in the file as finger_w) |
| process | mos_tt, mos_ss, mos_ff, mos_sf, mos_fs |
| temperature | -40, 27, 125 °C |
| L | 0.45 (NMOS) or 0.4 (PMOS), 0.5, 0.7, 1, 1.5, 2, 3, 5 µm |
| VGS | 0 to 3.6 V in 25 mV steps, noise in 100 mV steps |
| VDS | 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 3.6 V |
| VSB | 0, 0.25, 0.5, 1.0, 1.5 V |

Voltages are magnitudes, so a PMOS table reads like an NMOS one. Currents, conductances and capacitances are stored per µm of width.

| Quantity | Meaning |
|---|---|
| id, gm, gds, gmb | drain current and small-signal conductances |
| cgg | gate capacitance, intrinsic plus the source, drain and bulk overlaps |
| cgs, cgd | gate-source and gate-drain capacitance with their overlaps |
| cdd | drain capacitance: intrinsic, gate-drain overlap and drain junction |
| csb, cdb | source and drain junction capacitance |
| cdg, cds, csg, csd, css | intrinsic terms of the charge matrix, Cxy = -dQx/dVy and Cxx = dQx/dVx, without overlaps |
| cgso, cgdo, cgbo | gate-source, gate-drain and gate-bulk overlap capacitance |
| vth, vdsat | threshold and saturation voltage of the PSP model |
| noise_thermal, noise_flicker | gate-referred density at 1 MHz from ngspice noise analysis, in V²/Hz times µm of width |

The thermal part holds every white generator of the PSP model (channel, gate resistance, substrate network). The flicker part is the rest of the device's total.

The lookup is one object with a few verbs:

```python
from sawless_sizer.lookup import Tables, size

tables = Tables("build/tables")
pair = tables.point("sg13_hv_nmos", "ss", 125, 2.0, vds=2.3, vsb=0.5, gm_id=12)
print(pair["vgs"], size(pair, 100.0)["gm"])        # per um, then for W = 100 um
curve = tables.curve("sg13_hv_pmos", "tt", 27, 0.5, vds=1.0)
coefficients = tables.pelgrom("sg13_hv_nmos")
rppd_and_mim = tables.passive("wcs", 125)
```

`point` takes exactly one of `vgs`, `gm_id` and `id_w` (A/µm). Temperature and L must be grid values. VDS, VSB and VGS are interpolated: quadratic across VSB, monotone cubic across VDS, and linear along VGS (on a log scale for id, gm, gds and gmb). Before the curves of neighbouring grid lines are blended, each is moved along VGS to the interpolated threshold, so the body effect and DIBL do not smear between grid lines. Near the ends of the VGS axis, that move continues a neighbouring curve straight past the grid by up to its threshold difference from the point looked up (at most 0.37 V, across the VSB lines 0.5 to 1.5 V of a PMOS). A point outside the grid on any axis is refused with an error that names the axis and the value.

### Mismatch and passives

The Pelgrom coefficients come from the kit's mos_tt_mismatch section at 27 °C, with 200 instances per size in one deck (each instance draws its own mismatch). The sizes are 1 × 1, 4 × 2 and 10 × 5 µm, biased at |VGS| = 1.5 V and |VDS| = 0.1 V, and the seeds are 7001 to 7003 for the NMOS sizes and 7004 to 7006 for the PMOS ones. Each coefficient is the root mean square of σ·√(WL) over the three sizes and describes one device, so the difference of a pair is √2 times larger. The current factor spread is the current spread with the threshold's share removed through gm/ID.

The rppd sheet resistance and end resistance come from two 1 µm wide resistors of 10 and 20 µm, the width that the network and the CMFB draw (a fit on 2 µm strips read 0.6 % high on them, and the sizer refuses any other width), and the cap_cmim area and edge capacitance from 10 and 20 µm squares, at res_typ/cap_typ, bcs and wcs and at -40, 27 and 125 °C. A quadratic through the three temperatures gives tc1 and tc2 of both.

### Figures

These figures were printed by `make tables` on this repository, on 8 cores.

| Figure | Value |
|---|---|
| wall time of `make tables` | 58 s (255 decks) |
| tables on disk | 68 MB in ten .npz files, plus 10 plots |
| Avt, sg13_hv_nmos | 7.14 mV·µm |
| Avt, sg13_hv_pmos | 4.30 mV·µm |
| Aβ, sg13_hv_nmos | 0.708 %·µm |
| Aβ, sg13_hv_pmos | 0.600 %·µm |
| rppd at typ, bcs, wcs and 27 °C | 256.9, 231.2, 282.6 Ω/sq |
| rppd at typ, -40 and 125 °C | 254.5 and 262.2 Ω/sq |
| cap_cmim at typ, bcs, wcs | 1.500, 1.350, 1.650 fF/µm² |

`make study-table-accuracy` draws 240 bias points with a fixed seed over every process corner, temperature and length, and compares each lookup with a direct ngspice operating point of a 5 µm device.

| Quantity | Median error | 90th percentile | Largest | Points above 2 % |
|---|---|---|---|---|
| id | 0.69 % | 1.75 % | 2.59 % | 4 % |
| gm | 0.38 % | 1.37 % | 2.74 % | 3 % |
| gds | 0.75 % | 1.93 % | 15.7 % | 7 % |
| cgg | 0.11 % | 0.32 % | 0.59 % | 0 % |

The study prints where each largest error sits. The largest gds error is at VDS = 0.19 V (PMOS, L = 5 µm, fs, 125 °C), near the knee between triode and saturation, where the VDS grid is coarse. The output curve also bends where impact ionisation sets in above about 2.5 V on long devices, between the 0.5 V steps of the grid.

The tests read a small slice of the tables, tests/cases/table_slice/, which tests/cases/make_table_slice.py writes from the grid in tests/cases/table_slice.toml. Run that script again after a change to the decks.

## Sizing and prediction

`sawless-sizer size designs/rauch_2m.toml` (or `make size`) sizes the Rauch network and every device of the op-amp (ota_core, ota_cmfb and ota_bias) from the design file and the tables, with no ngspice run, and writes the design point build/design/rauch_2m.json. `sawless-sizer predict` reads only the design point and the tables and writes one row per study corner to build/predict/rauch_2m.csv. The netlist and layout steps read only the design point.

The sizer works on one half of the op-amp. Every device group runs at the gm/ID that the design file gives at the sizing corner (ss_3v0_125), which fixes its current density. At every other corner the same densities are looked up again at that corner's node voltages, so a device's width and current stay fixed while its gm, capacitances and noise move. The steps are taken in this order.

| Step | Sets | From | 
|---|---|---|
| network | R1, R2, C1, C2 | f0, Q, R2 and rmix, with C2 rounded to whole units first, and the -3 dB spread over the passive corners centred in the target window with the op-amp model |
| pair | I1, W1 | the input-referred noise at 1 MHz, vn² = 2 (S1 + (gm3/gm1)² S3 + (gm5/gm1)² S5), or the offset from the Pelgrom coefficients, whichever binds at its worst corner |
| neutralisation | C_N, C_IN | C_N = compensation.neutralise · (Cdg + Cgdo) of M1 at the sizing corner, C_IN from the design file, each drawn as cap_cmim units |
| compensation | C_A | C_A = gm1 \|β(2 MHz)\| / (2π · 2 MHz · 10^(LG/20)) at the worst corner, with C_IN and C_N at the op-amp inputs, then rounded to cap_cmim units |
| cascodes | I_MX, MXp, MXn | gm_MX = 10^(GM/20) · 2π fc (C_A + C_B), with C_B growing with the cascode width, and no less than sizing.cascode_floor times the pair current |
| summing | MP3, MN5 | I3 = I1 + I_MX and I5 = I_MX at their gm/ID, with gm3/gm1 and gm5/gm1 held against their noise limits |
| output | I_Q, MOp, MOn | the least quiescent current whose phase margin, from the half circuit, meets the target with C_A/C_P at 1.5 or more |
| battery | MBp, MBn | half the cascode current each, gates from diode stacks that copy the output and battery devices |
| CMFB | R_S, MS, MT, ML, MK | the least degeneration resistor whose common-mode loop meets the phase and gain margin aims, widened until the common-mode gain at ±0.5 V keeps its target part of the gain at vcm; the sense current follows the part of MP3 that cmc drives as drawn (whole fingers), and ML is drawn in MP3's fingers |
| bias | MR0 to MR23 | mirrors of iref at the densities of the groups they bias, cascoded so that each mirror sits at the VDS of its diode, and cascode bias diodes that put MP3 and MN5 at VDSAT plus margin at the sizing corner |

The common-mode feedback is a Degrauwe amplifier. Two NMOS sense pairs compare outp and outn with vcm. Each pair has a sink under each source and an rppd resistor R_S between the sources, so no DC current flows in R_S and the pair stays linear well past ±0.5 V. The drains of the two output-side devices are tied into the PMOS load ML at the net cmc, and the vcm-side drains into a second ML. Each ML is a copy of MP3 whose gate is its own net and whose drain reaches that net through MK, a copy of MXp on vbpc, so ML sits at the VSD of MP3 and MP3c copies its current at their finger ratio at every corner. cmc drives MP3c, which is cmfb.share of the MP3 fingers in each half, so the output common mode falls when cmc falls. At power-up the outputs and the inputs sit at 0 V and the pair takes none of its current (case 1 of the second review). The output-side sense devices are then off, so MP3c carries almost no current, and MP3 less MP3c must be below the current that MN5 sinks. The start-up margin is therefore MP3c's quiescent current less the pair current, and the sizer stops when it is negative at any corner.

The bias generator mirrors iref into six branches of the branch current. Each branch sets one bias net from a diode or a stack that copies the devices it biases (vbt for M0 and the CMFB sinks, vbp for MP3, vbpc for MXp, vbatp for MBp, vbn for MN5, vbnc for MXn, vbatn for MBn). The MP3 and MN5 diodes sit under copies of MXp and MXn, so the mirrors see the VDS of the devices they bias. iref enters MR19, stacked on the tail diode MR0, and copies of MR19 cascode the mirrors MR1, MR2 and MR3 (MR20, MR21, MR22), so they sit at the VDS of MR0. Copies of MXp cascode MR4, MR5 and MR6 (MR17, MR18, MR23), so they sit at the VSD of MR7. The PMOS battery stack holds vbatp, the drain of MR22, between 0.61 V (ss_3v0_m40) and 1.79 V (ff_3v6_125), below vbt at the cold 3.0 V corners, so there MR22 runs in triode as a small series resistance and MR3 sits at nearly all of vbatp; MR22 limits MR3's VDS rather than cascoding it, and the headroom check passes over it. MR23 is treated the same way, because a design sized at ss_3v0_m40 leaves it 53 mV at ss_3v0_125; on this design point it keeps 219 mV over VDSAT or more at every corner (the sizer's operating points of the committed design point, read by an uncommitted script). The cascode gates come from long diodes (bias.diode_l) whose density puts MP3 and MN5 at VDSAT plus margin at the sizing corner. At every other corner the node voltages follow from these diodes, not from an ideal bias.

The pair current, C_A and the cascode current are iterated until noise or offset, the loop gain at 2 MHz and the gain margin meet their aims at the worst of the 21 corners, with the margins taken from the half circuit below. A gain margin above its aim needs no trim once the cascodes sit at their floor. Each aim is the design target plus the guard band of the design file's [margins] table. The CMFB is sized on the final differential path, whose output load already holds the sense gates. The command prints a line per stage with the equation and the corner that set it, every device, the worst corner of each figure and the margin to each design target. A target out of reach is printed as SHORT with its shortfall. `size` and `predict` exit non-zero when a row of the specification's limits file is predicted to be missed, when a device keeps less than targets.headroom_mv over its VDSAT at any corner, and when the start-up margin at either rail is negative. Every binding row of the limits file has a predicted figure.

### Code

The package has one module per step, and each module imports only those below it (`farm-studio look` draws no circle).

| Module | Holds |
|---|---|
| sizing/common.py, checks.py | device names, SizingError, finger counts; the margins to the targets, the specification's limits, headroom and start-up checks |
| sizing/equations.py | operating points, widths, the stage values of the Ahuja loop, noise, offset, the battery stacks and the class-AB output, the half circuit of a corner |
| sizing/drawing.py, point.py | drawn devices and the readers of a design point; the design point with its stage table |
| sizing/prediction.py | the Context of a design at the 21 corners, the loop and common-mode rows, the CMFB large-signal work, swing, supply and predict |
| sizing/flow.py | the sizing of the network, the currents and C_A, and the CMFB resistor |
| halfcircuit.py, loop.py, network.py, cmfb.py, commonmode.py, bias.py | the nodal solve, margins, the Rauch network, the CMFB transfer, the output common mode, the bias generator |
| tables.py, lookup.py, mismatch.py, passives.py, plots.py, tablebuild.py | the shared table format and its reader, the Pelgrom and passive parts, and above them the build of all tables |
| placement.py, floorplan.py | common-centroid and mirrored row patterns and ring geometry; the device rows of ota_bias and ota_cmfb, which the netlist and layout steps share |
| layout/drawing.py, rows.py, ota_pair.py, ota_ca.py, ota_bias.py, ota_cmfb.py | the drawing helpers and EXTBlock, the row builder with its strap channel, and one module per drawn cell |
| runner.py, bench.py, characterise.py, compare.py, pending.py, netlist.py, cli.py | ngspice runs, benches, characterisation, comparison and the commands |

### Speed

The CMFB's large-signal solve takes the sense device's and the sink's currents from dense tables built once per corner. The drain of the sense device and the gate of the sink are fixed, so the source voltage alone sets their VDS and VSB. On a grid of source voltages 2.5 mV apart the lookup builds the whole current curve of the sense device along VGS and the sink's current at its gate, all at once, and the solve reads these with a Catmull-Rom spline across the grid. The grid has a row at every bend of the lookup (the first VDS line, every VSB line) and a row on each side of the places where the quadratic across VSB moves to other lines and steps, so no spline reaches across a bend or a step. Table curves of every quantity are built together, and an operating point at a current density or a gm/ID is solved directly in the log blend rather than by bisection.

On the case design point of commit b5ce369, kept as tests/cases/rauch_2m_point_before.json, every predicted figure at the 21 study corners is within 0.1 % (0.01 dB, 0.01°) of the prediction before these changes (tests/cases/rauch_2m_predict_before.csv, `test_prediction_as_before_the_dense_tables`, which runs `sawless-sizer predict` on that point), except the common-mode gain at ±0.5 V at fs_3v6_125, 0.35 % higher. There the vcm-side sense device sits 1 mV below a step of the point-by-point lookup, and the gain at vcm is a difference of currents 20 mV apart that straddles it, so the old figure depends on exactly where the solve lands; that case is a strict xfail. The dense tables hold the sense current within 0.04 % and the sink current within 0.0002 % of the point-by-point lookup over the whole range of gates and sources, the sinks' triode region included (`test_dense_tables_against_the_lookup`).

`make bench` printed these at commit f4ec0ee (the same sizer as now, before its split into a package) on this machine's 8 cores with the tables built, while a pytest run shared the cores:

| Command | --jobs 8 | --jobs 1 | Peak memory |
|---|---|---|---|
| size | 64.0 s | 125.9 s | 320 to 340 MB |
| predict | 11.1 s | 36.1 s | 300 to 338 MB |

Before the dense tables `make size` took 131 s and `make predict` 52 s on 8 cores (this repository at b5ce369), and a profile of `predict --jobs 1` spent 80 % of its time in the CMFB solve. The aims of under 10 s for size and predict together and under 5 s for `predict --jobs 1` are not met. What is left is spread over the table lookups of the operating points, the half-circuit solves of the sizing loops, which run in threads that share the interpreter lock, and the CMFB tables. `make test` took 21 min 47 s in `make test` on commit 7bc482d (tables rebuilt, 8 cores), most of it in ngspice runs of the benches, against an aim of 2 minutes.

### Model

The loop figures come from a nodal solve of one half of the op-amp in its network (sawless_sizer/halfcircuit.py), on a grid of 60 points per decade from 10 kHz to 10 GHz. Every device of the outp half is stamped with its conductances gm, gds and gmb and with its whole charge matrix, the intrinsic terms of the kit's PSP model plus the overlaps and junctions, all from the tables at its operating point and scaled by its drawn width. The charge matrix is not symmetric. The drain charge of the input device follows its gate (Cdg), which feeds the input forward into node B. The nodes are the output, the two cascode sources bp and bn (each with its half of C_A, the pair current entering bp only), the two output gates cp and cn joined by the floating battery, the sources of the CMFB sense pair and the network nodes X and V. The input device's gate is the other half's node V, so its gate terminal enters with the opposite sign. The loop gain is probed between the output and the network with a series voltage and a shunt current, and combined as the loop bench does (Middlebrook's formula), and its margins are read as benches/margins.ctl reads them.

The common-mode loop is the same half with the tail, cmc, the reference diode and the nets of the bias generator free to move, the shared devices at half width and every ota_bias device stamped on its nets, probed in cmc between the MP3c gates and the CMFB. The filter's -3 dB frequency and DC transimpedance come from the same differential half driven by a current at X. The closed form A0/(1 + s/p1) · N(s)/(1 + s/p2 + s²/(p2 p3)) of nodes A, B and C is kept for the sizing equations and for the printed p2, p3 and zero, and the noise and offset are hand sums.

The nodal solve with the operating point of an ngspice run instead of the tables gives the loop bench's crossover within 0.4 %, its phase margin within 0.1° and its gain margin within 0.1 dB at tt_3v3_27 (tests/test_halfcircuit.py), so the half circuit holds what the transistor loop holds. One device's admittances from the tables agree with an AC run of that device alone at 300 MHz within 0.1 %, except its drain conductance, which the tables give 7 % low (3.19 against 3.42 µS, the printout of `pytest -s tests/test_halfcircuit.py`).

The numbers forced four choices on the design. The input device's gate-drain transcapacitance and overlap (0.5 pF at tt_3v3_27 on the first design point) put a right-half-plane zero near three times the crossover, which cost about 10° of phase margin and 3 dB of gain margin, so a neutralising capacitor C_N runs from each input to the pair drain of the other half, at 1.6 times that capacitance at the sizing corner (0.86 pF), because at 1.0 times it the gain margin at ff_3v6_m40 stayed 0.7 dB under its aim in an uncommitted scan of the sizer's first pass with c_in at 6 pF. The 2 MHz loop gain needs a GBW at which the loop crossed over near 110 MHz, too close to the op-amp's own poles, so an input capacitor C_IN between the inputs (3 pF, 6 pF in half-circuit terms) lowers the feedback factor above the band from 0.56 to 0.19 while it lowers it at 2 MHz from 0.17 to 0.12 (typ, 27 °C, network.feedback on the design point), and the loop now crosses over at 40 to 65 MHz (build/predict/rauch_2m.csv). The smaller C_A that the same loop gain then needs fell short of C_A/C_P = 1.5 at the noise target of 17 nV/√Hz, so the noise target is 12 nV/√Hz, which sizes a larger pair and C_A. The gain margin no longer follows the cascode current, so the cascodes carry at least the pair current (sizing.cascode_floor = 1), and cmc drives 0.75 of MP3 so that MP3c covers the pair current at start-up.

The CMFB's large-signal transfer solves both source voltages of one sense pair with the table currents of the sense devices and their sinks, including the sinks' triode region, and walks the input out from vcm. It gives the common-mode gain at ±0.5 V, the sense current with the outputs at either rail, and the amplitude on each output at which the common-mode gain falls to targets.cm_gain_ratio of its value at vcm. The predicted swing is the smaller of that amplitude and the one at which the output device that drives R2 reaches VDS = VDSAT with the quiescent current plus the current of R2, times four for the differential peak-to-peak value. The supply current counts MP3 (which carries the tail and MN5 currents), the output quiescent current of the stacks at each corner, both CMFB loads, the six bias branches and iref, each once.

The output common mode (sawless_sizer/commonmode.py) is the current that the CMFB loads must carry less what the sense pairs hand them with both outputs at vcm, over the transconductance of the two sense pairs into cmc. MP3c must carry the pair current plus the current of MN5 less that of MP3, and ML carries MP3c's current at their finger ratio. Each of those currents is iref scaled by the drawn width ratios along its mirror chain and, for the tail M0 and the sinks MT, by the table current at their own VDS over the current of MR0 at its diode voltage; the cascoded mirrors sit at the VDS of their diodes and are taken at their width ratio. `predict` prints the output common mode less vcm at each corner (vocm_mv) with the current that sets it (cmfb_excess_ua), and holds it within targets.vocm_mv of vcm on both sides.

The model leaves out what the benches will show: the noise of the cascodes, the tail and the battery, and the wiring beyond the allowance that the design file adds at each B and C node (see Node B and C wiring allowance). The operating points are the sizer's DC estimates, not a solved operating point. The tables hold devices of 5 µm fingers, and the bias mirrors are drawn in narrower ones (MR4 to MR7 in four fingers of 2.79 µm against MP3's 4.99 µm). A PMOS finger of 2.79 µm carries about 1.9 % more current per µm than one of 4.92 µm in the kit's model at tt_3v3_27 (an uncommitted ngspice operating point of one finger of each width at L = 1 µm); that part of the mirror ratios is left out, so MP3 is predicted 1.8 to 2.0 % high (the op bench at tt_3v3_27 and ss_3v0_m40 in `test_mp3_current_against_an_operating_point`, a strict xfail) and the output common mode 8.2 to 13.2 mV low, past the comparison's 10 mV at 14 of the 21 corners, most at sf_3v6_125 (finding R28, `sawless-sizer compare` on commit 7fc75eb). The quiescent output current of the stacks is 9 to 24 % high over the 21 corners against the op bench, most at -40 °C (424 against 342 µA at ff_3v6_m40), so the predicted supply current is 4.3 to 11.3 % high, most at ff_3v6_m40 (`sawless-sizer compare` against `sawless-sizer characterise`, both on commit 7fc75eb).

### Design file

designs/rauch_2m.toml holds the targets, the guard bands, the network values and the choices of the designer. A bad value is refused with a message that names the file and the key.

| Table | Keys |
|---|---|
| targets | pm_deg and gm_db (both loops), loop_gain_db, noise_nv, offset_mv, supply_ma, f0_min_mhz, f0_max_mhz, ca_over_cp, cm_gain_ratio, headroom_mv, swing_vpp, vocm_mv (the output common mode's largest distance from vcm) |
| margins | guard bands that the sizer adds to pm_deg, gm_db, loop_gain_db, noise_nv and offset_mv |
| network | f0, q, r2, rmix, cload, c2 in Hz, ohm and farad, one half, and r1_segments and r2_segments, the series strips of R1 and R2 (1 to 8, one when left out) |
| sizing | sizing corner, cascode_floor (least cascode current over the pair current), vcm as a fraction of VDD, the VDS margin of MP3 and MN5 over VDSAT at the sizing corner, the wiring allowance of each node of one half in farad (wiring_bp, wiring_bn, wiring_cp, wiring_cn), the swing (drive_vpp) and least off-side current of the class-AB check |
| pair, tail, source, cascode_p, cascode_n, sink, battery_p, battery_n, output_p, output_n, sense | l (a length of the tables) and gm_id at the sizing corner, share of the cascode current in MBp |
| cmfb | share, the part of MP3 that cmc drives, and ratio, MP3c of one half over the current of the diode at cmc |
| bias | iref and the branch current in A, diode_l of the cascode bias diodes in µm |
| compensation | split_n, the part of C_A on the NMOS cascode source, c_in, the input capacitance in half-circuit terms in farad, and neutralise, C_N over Cdg + Cgdo of M1 at the sizing corner |
| layout | finger_max, pair_rows, ca_units, ca_dummy_width, c1_unit, c2_unit, resistor_width, resistor_step in µm |

The C_A array draws equal halves, so split_n must stay 0.5 until the array can draw unequal ones.

A network resistor drawn in n series strips carries 2n rppd heads, 70 Ω for the two heads of a strip at typ and 27 °C and 63.5 Ω at wcs and 125 °C (the passive tables). The sizer counts one end resistance per strip when it solves the squares and centres the -3 dB spread, each strip's length lies on the resistor_step grid, and the netlist writes the n strips in series with their inner nodes named after the resistor (r2p_1 and r2p_2 for R2 of the p half in three strips). rauch_net draws single strips only and refuses another count, so the design file keeps one strip each (finding R21 of the design review).

### Node B and C wiring allowance

The sizer adds a wiring capacitance to ground on each of the four nodes of one half that set the poles of the loop: wiring_bp on the PMOS cascode source (bpp, bpn), wiring_bn on the NMOS cascode source (bnp, bnn), wiring_cp on the gate of MOp (cpp, cpn) and wiring_cn on the gate of MOn (cnp, cnn). The half circuit puts each on its own node, and the closed form takes both B nodes into C_B and both C nodes into C_P. Every coupling of a net is counted as if it went to ground.

The allowances come from uncommitted Magic extractions with coupling capacitance, made on the re-sized design point of commit 7fc75eb. The drawn part is the extraction of ota_pair and ota_ca, whose pair drain dp is the net bpp. The routing part is an extraction of the transistor rows of ota_core (MN5, MXn, MBn, MOn, MOp, MBp, MXp, and MP3 with MP3c), drawn for this estimate with the row builder of ota_bias and ota_cmfb, with each half in its own rows and its straps on its own side. Node B adds a Metal3 strap of 150 µm from the rows to the pair and C_A. A Metal2 track of 0.4 µm between two others at a pitch of 0.8 µm, over metal1 stubs, extracts at 0.26 fF/µm, and a Metal3 strap of 0.5 µm between two others at a pitch of 1.0 µm at 0.19 fF/µm (0.077 and 0.069 fF/µm without neighbours).

| Nets | Drawn | Rows | Strap | Estimate | Allowance |
|---|---|---|---|---|---|
| bpp, bpn | 224 fF (198 fF on the pair drain, 126 fF of it to tail) | 68 fF | 28 fF | 320 fF | 350 fF |
| bnp, bnn | 28 fF | 43 fF | 28 fF | 99 fF | 120 fF |
| cpp, cpn | | 47 fF | | 47 fF | 40 fF |
| cnp, cnn | | 47 fF | | 47 fF | 40 fF |

With one strap channel for both halves, as ota_bias and ota_cmfb are drawn, the rows put up to 100 fF on bpn, 65 fF on bnn and 56 to 73 fF on node C, so node B would come to 352 and 121 fF, within 1 % of its allowances. Node C has no such room. With node B at the allowances above, the design is sized with node C at 40 fF but not at 43 or 45 fF. At 43 fF the CMFB misses the aim of the common-mode phase margin (the target plus the guard band, 67°) by less than 0.05° at ff_3v0_m40. At 45 fF more cascode current adds as much to the output gates as it adds to gm_MX, and the gain margin of the differential loop stays near 13.9 dB against its aim of 14 dB. Node C is therefore held to 40 fF, 7 fF under its estimate, and ota_core must keep the node C wiring of each half within it, or the design needs more C_A against C_P (finding R22 of the design review).

The re-size moved the design as the table shows. Before is the design point with 20 fF on every node, `make predict` and `make characterise` in `make test` on commit 7bc482d. After is `sawless-sizer size`, `predict` and `characterise` on commit 7fc75eb. Each figure is the worst of the 21 study corners. The characterisation runs on the schematic netlists, which hold no wiring, so only the prediction carries the allowance, and the predicted margins of the differential loop now lie 2.2 dB and 4.6° under the simulated ones at most.

| Figure | Target | Before, predicted | Before, characterised | After, predicted | After, characterised |
|---|---|---|---|---|---|
| wiring allowance (bp, bn, cp, cn) | | 20, 20, 20, 20 fF | | 350, 120, 40, 40 fF | |
| pair current, cascode current, C_A | | 81.6 µA, 81.6 µA, 0.647 pF | | 88.2 µA, 104.6 µA, 0.686 pF | |
| loop gain at 2 MHz | ≥ 22 dB | 22.51 dB (ss_3v0_125) | 22.54 dB (ss_3v0_125) | 22.51 dB (ss_3v0_125) | 22.57 dB (ss_3v0_125) |
| phase margin, differential loop | ≥ 63° | 67.00° (ff_3v6_m40) | 67.69° (ff_3v6_m40) | 65.55° (ff_3v6_m40) | 70.11° (ff_3v6_m40) |
| gain margin, differential loop | ≥ 13 dB | 14.76 dB (ff_3v6_m40) | 15.21 dB (ff_3v0_m40) | 13.99 dB (ff_3v6_m40) | 15.40 dB (ff_3v0_m40) |
| phase margin, common-mode loop | ≥ 63° | 67.00° (ff_3v0_125) | 67.37° (ff_3v0_125) | 67.02° (ff_3v0_125) | 68.27° (ff_3v0_125) |
| gain margin, common-mode loop | ≥ 13 dB | 19.40 dB (ff_3v0_125) | 19.82 dB (ff_3v0_125) | 18.44 dB (ff_3v0_125) | 19.82 dB (ff_3v0_125) |
| noise at 1 MHz | ≤ 12 nV/√Hz | 10.50 nV/√Hz (ss_3v0_125) | 10.34 nV/√Hz (ss_3v0_125) | 10.49 nV/√Hz (ss_3v0_125) | 10.33 nV/√Hz (ss_3v0_125) |
| supply current | ≤ 2.3 mA | 1.459 mA (ff_3v6_m40) | 1.300 mA (ss_3v6_125) | 1.590 mA (ff_3v6_m40) | 1.442 mA (ss_3v6_m40) |

The larger node B costs 6.6 µA of pair current and 23 µA of cascode current per half, and MP3 grows from 37 to 43 fingers, of which cmc drives 32. No output current now reaches the aim of the differential phase margin (67°) while it keeps C_A/C_P at 1.5 or more, so the sizer takes the best phase margin there, 65.55°, 2.5° above the target.

The read-back of the drawn op-amp (section Extracted wiring) then found node B and node C above these first allowances, and the design was re-sized twice with the extracted figures in the design file, to 360, 120, 40 and 45 fF. Node C cannot go further: the design is not sized with wiring_cn at 47 fF, where the CMFB misses the aim of its phase margin, or at 48 fF, where C_A/C_P falls under 1.5.

| Figure, worst of 21 corners | Predicted, commit f7c42f3 | Characterised, commit f7c42f3 |
|---|---|---|
| wiring allowance (bp, bn, cp, cn) | 360, 120, 40, 45 fF | |
| pair current, cascode current, C_A | 91.1 µA, 116.4 µA, 0.710 pF | |
| loop gain at 2 MHz | 22.49 dB (ss_3v0_125) | 22.55 dB (ss_3v0_125) |
| phase margin, differential loop | 66.48° (ff_3v6_m40) | 70.88° (ff_3v6_m40) |
| gain margin, differential loop | 13.99 dB (ff_3v6_m40) | 15.33 dB (ff_3v0_m40) |
| phase margin, common-mode loop | 67.01° (ff_3v0_125) | 68.24° (ff_3v0_125) |
| gain margin, common-mode loop | 18.28 dB (ff_3v0_125) | 19.63 dB (ff_3v0_125) |
| noise at 1 MHz | 10.51 nV/√Hz (ss_3v0_125) | 10.36 nV/√Hz (ss_3v0_125) |
| supply current | 1.633 mA (ff_3v6_m40) | 1.479 mA (ss_3v6_125) |

The predicted figures are those of `sawless-sizer predict` and the characterised ones those of `sawless-sizer characterise` on commit f7c42f3, the design point with MP3c in an even count (section Figures on the schematics). Sign-off's figures on the extracted op-amp are in section Sign-off.

### Design point

build/design/rauch_2m.json holds every device's W, L, fingers and current, the MP3 fingers that cmc drives, the CMFB devices and its resistor in rppd squares, every bias device with its gate, drain and source nets, the drawn network (R1 and R2 in rppd squares and series strips, C1 and C2 in cap_cmim units), the C_A units, the units of C_N and C_IN, the node voltages and current densities at the sizing corner, and per stage the equation and the corner that set it. tests/cases/rauch_2m_point.json is a copy that the tests read, written by tests/cases/make_design_point.py (options such as `--jobs 3` go on to `size`).

Every drawn width, length, cap_cmim side and rppd length lies on a grid of 10 nm. Magic's device generators round a size to that grid, halves up (a finger of 4.935 µm is drawn 4.94 µm wide), and the kit's KLayout LVS deck compares widths exactly, so the sizer rounds every size the same way before it writes the point. The netlist and layout steps refuse a design point with a size off the grid and name the file and the key. The rows of ota_bias and ota_cmfb mirror every device's fingers about the row's centre, so each of their devices is drawn in an even finger count.

### Figures

These figures were printed by `make size` and `make predict` of `make` at commit 50abb2d on 8 cores, the first design point with every drawn size on the 10 nm grid and the bias and CMFB devices in even finger counts. The design point re-sized for the wiring allowance on commit 7fc75eb differs from it as section Node B and C wiring allowance shows.

| Figure | Value | Worst corner |
|---|---|---|
| design f0 of the network | 1.998 MHz (R1 33 squares, R2 19.2 squares of 1 µm, one strip each, C1 30 units of 28.64 µm, C2 2 units of 25.77 µm) | |
| -3 dB frequency with the op-amp | 1.464 to 2.674 MHz | ss_3v0_125, ff_3v0_m40 |
| pair current, W1 | 81.6 µA, 335.24 µm (68 fingers of 4.93 µm) at L = 2 µm | |
| cascode current, output quiescent current | 81.6 µA (the floor), 321.8 µA | |
| C_A per output | 0.652 pF, 4 units of 7.32 µm per capacitor | |
| C_N, C_IN | 0.86 pF (one unit of 23.86 µm), 3.0 pF between the inputs (two halves of two units of 22.31 µm) | |
| crossover, differential loop | 40.2 MHz | ss_3v0_125 |
| phase margin, differential loop | 67.0° | ff_3v6_m40 |
| gain margin, differential loop | 14.7 dB | ff_3v6_m40 |
| loop gain at 2 MHz | 22.5 dB | ss_3v0_125 |
| noise at 1 MHz | 10.5 nV/√Hz | ss_3v0_125 |
| offset σ | 0.78 mV | sf_3v0_m40 |
| C_A/C_P | 1.91 | ff_3v0_m40 |
| CMFB | R_S 55.95 squares of 1 µm, MP3c 28 of 37 MP3 fingers, ML 28 fingers of MP3, MK 12 fingers of 4.99 µm | |
| common-mode crossover | 12.5 to 20.3 MHz | ss_3v6_125, ff_3v0_m40 |
| phase margin, common-mode loop | 67.0° | ff_3v0_125 |
| gain margin, common-mode loop | 19.4 dB | ff_3v0_125 |
| common-mode gain at ±0.5 V over its value at vcm | 0.982 | sf_3v6_125 |
| output common mode less vcm | -4.0 to 14.0 mV | ff_3v6_125, ss_3v0_m40 |
| start-up margin with both outputs at 0 V | 41.9 µA | tt_3v3_27 |
| supply current, iref included | 1.45 mA | ff_3v6_m40 |
| differential swing | 3.36 Vpp, bound by the CMFB | ss_3v0_m40 |
| least VDS - VDSAT | 92 mV (MR8, the cascode of the vbp branch of ota_bias) | ff_3v0_125 |
| wall time | size 64.0 s, predict 11.1 s (`make bench` at commit f4ec0ee, see Speed), and size 61.5 s, predict 15.0 s with 3 jobs on commit 6dda194 | |

The tables are built with fingers of 5 µm, and the design file's finger_max keeps every drawn finger at 5 µm or less. An uncommitted ngspice probe of MOp and MOn alone at tt_3v3_27 and VDS = 1.65 V found their current density 2 to 4 % lower at the fingers of 6.4 and 8.1 µm of an earlier design point than at 5 µm, so wider fingers would make the prediction optimistic by that much.

tests/test_class_ab.py holds the class-AB model against an ngspice operating point of the output devices, the battery and its diode stacks at tt_3v3_27, with ideal cascode currents and an ideal loop that holds the output at vcm. On the committed design point the model gives 384.4 µA of quiescent current and 361.0 µA on the off side at ±46.4 µA of load, against 375.0 µA and 352.7 µA in ngspice (the printout of `pytest -s tests/test_class_ab.py` on commit 7fc75eb). The least off-side current is a near tie between the two output devices, and the model names MOp where ngspice names MOn. That case is kept as an expected failure.

## Netlists and benches

`sawless-sizer netlist` (or `make netlist`) writes one netlist per cell from the design point through the Jinja2 templates in sawless_sizer/templates/. Every element of a cell is a kit device (sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim) or another cell, every finger group is one instance with `ng=1 m=` its finger count, every NMOS has its bulk on vss and every PMOS on vdd. A design point that lacks a device, a size or a net, that holds a size off the 10 nm grid, or that names a device the kit does not have, is refused with a message that names the file and the key, and then no netlist is written. Beside each views/CELL.spice the step writes views/CELL.cdl for the kit's KLayout LVS deck, which reads kit devices only as elements. It is the same netlist with every kit device turned into an M, C or R element (XM1a becomes MM1a, because the deck drops the element letter from the name), while the instances of the project's own cells stay X lines.

| Cell | Contents | Ports |
|---|---|---|
| ota_core | ota_pair into the PMOS cascode sources, tail M0, ota_ca, the neutralising capacitors C_N from each input to the other half's pair drain, the input capacitor C_IN between the inputs in two halves turned opposite ways, and per half MP3 (MP3c, the share on cmc), MXp, MXn, MN5, the battery MBp and MBn and the outputs MOp and MOn | inp inn outp outn cmc vbt vbp vbpc vbatp vbn vbnc vbatn vdd vss |
| ota_cmfb | two sense pairs (outp and outn against vcm), each with a sink under each source and R_S between the sources, and the loads MLc (at cmc) and MLr, each under its cascode MKc or MKr on vbpc | outp outn vcm cmc vbt vbpc vdd vss |
| ota_bias | MR0 to MR23 | iref vbt vbp vbpc vbatp vbn vbnc vbatn vdd vss |
| ahuja_ota | ota_core, ota_cmfb, ota_bias | inp inn outp outn vcm iref vdd vss |
| rauch_net | R1, R2 and C2 of each half, C1 between xp and xn in two halves turned opposite ways | xp xn vgp vgn outp outn vss |
| rauch_lpf | rauch_net and ahuja_ota | inp inn outp outn vcm iref vdd vss |

The op-amp gives outp - outn = A (inp - inn). The filter inverts, so in rauch_lpf the node vgp of the half of outp drives the op-amp's inn. iref enters ota_bias, which gives the tail bias vbt of ota_core and ota_cmfb. The top plate of C_A is on the cascode source and that of C2 on the op-amp input, so both bottom plates load the outputs.

Each row of the specification has a bench under benches/, a plain ngspice deck with a title line that instantiates the cells by name, feeds them from `{vdd}` and prints its figures as `name = number`. Sign-off supplies the models, the temperature, the parameters rmix and cload and the cells. Every bench puts rmix in series with a DC block to ground on each input and cload on each output. The loop benches hold the cells side by side and leave out the wire between them.

| Bench | Holds | Prints | Method |
|---|---|---|---|
| loop | ahuja_ota, rauch_net | gain_2meg_db, fc_mhz, pm_deg, gm_db | Tian probe at the op-amp outputs. A series voltage source and a shunt current source at each output are driven in antiphase, two AC runs from 1 Hz to 10 GHz give the two return ratios, and Middlebrook's formula combines them. |
| cmloop | ota_core, ota_cmfb, ota_bias, rauch_net | gain_1k_db, gain_2meg_db, fc_mhz, pm_deg, gm_db | the same probe in cmc, between the CMFB's diode and the MP3c gates |
| noise | ahuja_ota | vn_1meg_nv | open loop at 1 MHz, each output servoed to the opposite input through a noiseless low-pass at 0.16 mHz, .noise referred to a source in series with inp |
| offset | ahuja_ota | vos_mv | each output fed back to the opposite input, v(outp) - v(outn) of an operating point; sign-off takes σ over 40 fixed-seed mismatch samples |
| supply | rauch_lpf | idd_ma | operating point, current of the supply that also feeds iref |
| swing | rauch_lpf | zt_dc_kohm, vout_pp | DC sweep of a differential input current of ±500 µA, the range of v(outp, outn) over which the transimpedance from the zero-current point stays within 1 dB of the slope at zero |
| ac | rauch_lpf | zt_kohm, f0_mhz | AC current into inp and out of inn, v(outp, outn) over the difference of the two input currents at 10 Hz, and its first fall by 3 dB |
| psrr | rauch_lpf | psrr_db | gain at 1 MHz from a differential source behind rmix to v(outp, outn) over the gain from vdd to outp, two AC runs |
| hd3 | rauch_lpf | hd3_suppression_db | 200 kHz tone, sized by an AC run for 1 Vpp differential output, Fourier integrals of v(outp, outn) over whole periods after settling |
| startup | rauch_lpf | error_mv, settle_us | supply, vcm and iref ramped from 0 V in 5 µs, 100 µs transient from every node at 0 V, distance of either output from vcm at the end and the time after which both stay within 10 mV of their final values |

The loop benches share benches/margins.ctl. It takes the first fall of the loop gain through 0 dB, interpolated in log f, turns the phase by whole turns so that it lies in (-360°, 0°] there, and takes the gain margin at the first fall through -180° above the unity-gain frequency. Where the phase stays above -180° up to 10 GHz, gm_db is the margin at 10 GHz, a lower bound, and the log says so. The startup bench uses DC blocks of 1 nF, because a discharged 1 F block would hold the op-amp inputs near 0.2 V for the whole run.

Run one bench while you design with `signoff sim signoff/rauch_lpf.toml BENCH --schematic` (add `--corner tt_3v3_27` for one corner). The tests run the same decks through the project's own runner, sawless_sizer/bench.py, which adds the same model sections, parameters and cells with one ngspice thread and one folder per run. Each control block is tested on decks of ideal elements under tests/cases/ whose answers are known by hand, and the loop bench is held against an LC break with a replica of the load at the op-amp outputs (tests/cases/loop_lc.spice).

### Figures on the schematics

These figures were printed by `sawless-sizer characterise` on commit f7c42f3, which runs the benches of signoff/rauch_lpf.toml on the schematic netlists of every cell at the 21 study corners. The worst of seven is the worst of the seven sign-off corners in the same run. The offset σ of the project's runner over seeds 1 to 40 at tt_3v3_27 is 1.113 mV against 0.781 mV predicted (R17). The limit is the specification's, the target the design file's, and the prediction is the worst of the seven sign-off corners in build/predict/rauch_2m.csv of the same commit. Sign-off's own figures on the extracted cells are in section Sign-off.

| Figure | tt_3v3_27 | Worst of seven | Predicted worst | Target | Limit |
|---|---|---|---|---|---|
| loop gain at 2 MHz | 24.48 dB | 22.55 dB (ss_3v0_125) | 22.49 dB (ss_3v0_125) | ≥ 22 | ≥ 20 |
| phase margin, differential loop | 74.77° | 70.88° (ff_3v6_m40) | 66.48° (ff_3v6_m40) | ≥ 63 | ≥ 55 |
| gain margin, differential loop | 18.34 dB | 15.43 dB (ff_3v6_m40) | 13.99 dB (ff_3v6_m40) | ≥ 13 | ≥ 10 |
| phase margin, common-mode loop | 72.99° | 68.39° (ff_3v6_125) | 67.06° (ff_3v6_125) | ≥ 63 | ≥ 55 |
| gain margin, common-mode loop | 21.80 dB | 19.84 dB (ff_3v6_125) | 18.33 dB (ff_3v6_125) | ≥ 13 | ≥ 10 |
| noise at 1 MHz | 7.97 nV/√Hz | 10.36 nV/√Hz (ss_3v0_125) | 10.51 nV/√Hz (ss_3v0_125) | ≤ 12 | ≤ 20 |
| supply current | 1.452 mA | 1.466 mA (ff_3v6_125) | 1.633 mA (ff_3v6_m40) | ≤ 2.3 | ≤ 2.5 |
| differential swing | 6.51 Vpp | 5.88 Vpp (ss_3v0_125) | 3.44 Vpp (ss_3v0_m40) | ≥ 2.2 | ≥ 2 |
| -3 dB frequency, lowest | 1.986 MHz | 1.463 MHz (ss_3v0_125) | 1.463 MHz (ss_3v0_125) | 1.45 to 2.7 | 1.4 to 2.8 |
| -3 dB frequency, highest | 1.986 MHz | 2.673 MHz (ff_3v6_m40) | 2.673 MHz (ff_3v6_m40) | 1.45 to 2.7 | 1.4 to 2.8 |
| DC transimpedance, lowest | 5.002 kΩ | 4.471 kΩ (ff_3v6_m40) | 4.471 kΩ (ff_3v6_m40) |  | 4.25 to 5.75 |
| DC transimpedance, highest | 5.002 kΩ | 5.600 kΩ (ss_3v0_125) | 5.601 kΩ (ss_3v0_125) |  | 4.25 to 5.75 |
| PSRR at 1 MHz (stretch) | 34.78 dB | 32.88 dB (ss_3v0_125) | not predicted |  | ≥ 40 |
| HD3 suppression (stretch) | 149.1 dB | 139.4 dB (ss_3v0_125) | not predicted |  | ≥ 60 |
| start-up, distance from vcm | 14.8 mV | 25.9 mV (ss_3v0_m40) | not predicted |  | ≤ 300 (own row) |

Every binding row is met at the seven corners with its design target, and the predicted worst corner is the simulated one for every loop row. The prediction holds the wiring allowance of R22 and the schematics hold no wiring, so every predicted margin lies below the simulated one. Both outputs sit 6.6 to 25.9 mV above vcm at the 21 study corners (op bench of the same run), and the prediction lies 9.5 to 13.5 mV below the op bench (R28). On the design point of commit e5560e3 the re-size for the extracted wiring had drawn MP3 in 47 fingers with 35 on cmc, while ML, drawn in an even count, took 36, so the mirror from the cmc diode to MP3c ran a finger off its ratio and both outputs sat 42.9 to 68.4 mV above vcm (`sawless-sizer characterise` on commit e5560e3). The sizer now takes only a count of MP3c that ML copies exactly, and the design file's CMFB share of 0.73 gives 34 of 47. The stretch row psrr is missed at every corner. The swing bench measures far more than the sizer predicts, because at DC the differential loop holds the transimpedance until the outputs reach the rails. The planted fault quarter_mp3c (cmc on 9 of the 47 MP3 fingers of each half, about a fifth) latches both outputs at a rail, and sign-off's faults check runs it on the startup row. signoff/pending lists what stays open.

## Characterisation and comparison

`sawless-sizer characterise` (or `make characterise`) runs every bench of the [[bench]] entries of signoff/rauch_lpf.toml on the netlists in views/ at all 21 study corners, with the passive corner that follows each process, through the project's own runner. It adds benches/op.spice, an operating point of the whole filter that prints the gm, current and terminal voltages of the input device and the other devices of one half, the supply current and the output common mode (op.vocm_mv, the mean of the two outputs less vcm). That bench uses device parameters, which only a schematic has, so it is not a sign-off bench. The offset bench runs 40 mismatch samples (seeds 1 to 40) at tt_3v3_27 and at the corner where the prediction puts the largest offset, and nowhere else. Every run has its own folder under build/characterise/runs/ and one ngspice thread, `--jobs` sets the runs at a time, and a line is printed as each run finishes. A run that ngspice rejects, that prints an error line, that leaves out a figure that the comparison or a row needs, or that is killed stops the command with a non-zero exit and a message that names the bench and the corner.

build/characterise/rauch_2m.csv holds one row per corner with every figure that the benches print, as BENCH.NAME, and the notes that they log. offset.vos_sigma_mv, offset.vos_mean_mv and offset.samples are filled at the two sampled corners only, and the header says which they are. build/characterise/rauch_2m_offset.csv holds the samples.

The command then holds every binding row of the specification, and the project's own row startup, at each of the 21 corners, including the 14 that sign-off does not run (case 2 of the second design review). A miss names the row, the corner and the figure, and the command fails. The stretch rows are printed but not held, and area is a layout figure that sign-off judges. A miss that is known is listed in signoff/pending under `sizer:study:CORNER:ROW` (`*` matches any corner) with its best figure in the reason. It is then printed as pending and passes. A pending row under which nothing misses fails, as sign-off does with its own rows.

`sawless-sizer compare` (or `make compare`) reads build/predict/rauch_2m.csv and build/characterise/rauch_2m.csv, prints one line per corner and loop with the predicted and simulated crossover, phase margin, gain margin and loop gain at 2 MHz, then one line per corner with noise, supply current, swing, f0, zt, the output common mode and, where sampled, the offset σ. It writes build/compare/rauch_2m.csv and ends with the worst mismatch of each figure and its corner. The mismatch is the prediction less the simulation, in percent of the simulation for crossover, noise, supply current, swing, f0, zt and offset. The command fails when a file, a corner or a figure is missing, when a number cannot be read, when either table is older than the design point, and when either loop's crossover differs by more than 20 %, its phase margin by more than 8° or its gain margin by more than 3 dB at any corner, or the output common mode (vocm, against op.vocm_mv of the op bench) by more than 10 mV. A tolerance miss that is known is listed under `sizer:compare:FIGURE` or `sizer:compare:FIGURE:CORNER` (figures fc_dm, pm_dm, gm_dm, fc_cm, pm_cm, gm_cm, vocm). The other figures are printed with no tolerance.

`make test` runs both after pytest. On this machine's 8 cores, characterise made 290 runs in 232 s of wall time in `make test` on commit 7bc482d, and compare takes under a second.

### Comparison at the 21 study corners

These are the worst mismatches printed by `sawless-sizer compare` on commit f7c42f3, from the prediction and the characterisation of the same commit. The output common mode misses its tolerance at 18 of the 21 corners, listed in signoff/pending under `sizer:compare:vocm:*` (finding R28).

| Figure | Worst mismatch | Corner | Predicted | Simulated | Tolerance | State |
|---|---|---|---|---|---|---|
| crossover, differential | -3.18 % | ff_3v6_125 | 47.66 MHz | 49.23 MHz | 20 % | met at 21 corners |
| phase margin, differential | -4.40° | ff_3v6_m40 | 66.48° | 70.88° | 8° | met at 21 corners |
| gain margin, differential | -2.05 dB | ss_3v6_m40 | 17.43 dB | 19.48 dB | 3 dB | met at 21 corners |
| loop gain at 2 MHz, differential | -0.20 dB | ff_3v6_125 | 23.69 dB | 23.89 dB |  |  |
| crossover, common mode | -1.40 % | ff_3v6_125 | 18.87 MHz | 19.14 MHz | 20 % | met at 21 corners |
| phase margin, common mode | -1.33° | ff_3v6_125 | 67.06° | 68.39° | 8° | met at 21 corners |
| gain margin, common mode | -1.51 dB | ff_3v6_125 | 18.33 dB | 19.84 dB | 3 dB | met at 21 corners |
| loop gain at 2 MHz, common mode | -0.12 dB | ss_3v6_m40 | 20.53 dB | 20.65 dB |  |  |
| output common mode less vcm | -13.53 mV | sf_3v6_125 | -2.412 mV | 11.12 mV | 10 mV | met at 3 corners, missed at 18 (pending) |
| noise at 1 MHz | +3.88 % | fs_3v0_m40 | 6.9 nV/√Hz | 6.642 nV/√Hz |  |  |
| supply current | +12.54 % | ff_3v6_m40 | 1.633 mA | 1.451 mA |  |  |
| swing | -41.90 % | ss_3v0_m40 | 3.44 Vpp | 5.921 Vpp |  |  |
| f0 | +0.04 % | ff_3v6_125 | 2.55 MHz | 2.549 MHz |  |  |
| zt | +0.02 % | ff_3v0_125 | 4.594 kΩ | 4.593 kΩ |  |  |
| offset σ | -29.84 % | tt_3v3_27 | 0.7807 mV | 1.113 mV |  |  |

The half circuit carries the wiring allowance of R22 and the schematics carry no wiring, so its margins lie below the simulated ones at every corner and the prediction errs on the safe side. The allowance takes up most of the gap: the half circuit lands within 3.2 % in crossover, 4.4° in phase margin and 2.1 dB in gain margin of the loop benches, against 1.6 %, 1.0° and 1.1 dB with 20 fF on each node (`make compare` in `make test` on commit 7bc482d). On the extracted ahuja_ota, which holds that wiring, sign-off gives 71.09° against the schematics' 70.88° of phase margin at ff_3v6_m40 and 17.11 against 15.40 dB of gain margin there (section Sign-off); the comparison with sign-off's extracted figures is not built yet (sizer:compare_extracted). On the first design point, with the closed form of nodes A, B and C, the differential phase margin was predicted 20.7 to 27.5° high and the gain margin 8.1 to 10.0 dB high (finding R15). The output common mode is predicted 9.5 to 13.5 mV below the op bench, past the 10 mV tolerance at 18 corners, because the tables leave out the narrow fingers of the bias mirrors (R28), and the larger MP3 of the re-sizes carries a larger current error. characterise took 267 s with 8 jobs on commit e5560e3 and 232 s in `make test` on commit 7bc482d. The start-up bench runs with a 5 ns largest step since the cascodes MR22 and MR23 came in (benches/startup.spice says why).

The corner set-up of characterise is tested against a second source at ss_3v0_125 and ff_3v6_m40. The drain current and gm of the input device from the op bench agree with the gm/ID tables at its simulated terminal voltages within 1 %, its gm with the design point's prediction within 1.4 %, and the DC transimpedance with R2 from the tables' passive factors within 0.1 %. The same runs at 27 °C, with the ff models or with typ passives miss at least one of these by more than its tolerance. The supply current against the prediction is a test of its own, within 3 %: 4.3 % high at ss_3v0_125 and 11.3 % high at ff_3v6_m40 on the committed design point (the printout of `pytest -s tests/test_characterise.py` on commit 7fc75eb), both strict xfails (sizer:supply_prediction in signoff/pending).

## Layout

`sawless-sizer layout` (or `make layout`) writes one Magic Tcl script per drawn cell, build/layout/CELL.tcl, from the design point alone, and runs Magic in batch to write build/gds/CELL.gds. The scripts place the kit's own device generators (sg13g2::sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim) as one-finger or one-unit cells and draw every wire, ring and label themselves. Nothing is copied from the kit's cell libraries. After Magic, the GDS step covers every rppd body and its poly heads with EXTBlock (111/0) grown by 0.18 µm, because Magic does not write that layer and the kit's KLayout LVS deck sees no resistor without it. Every drawn width, length and MIM side lies on the 10 nm grid of the generators, so the sizer snaps them before it writes the design point and the netlist and layout steps refuse a point off that grid.

| Cell | Contents | Area (µm²) |
|---|---|---|
| ota_pair | the input pair, ABBA common-centroid rows mirrored row to row, a dummy finger at each row end, closed p+ ring | 5,852 |
| ota_ca | the four C_A capacitors of cap_cmim units in two rows of columns (ABDC CDBA), a ring of narrow dummy units, p+ ring | 3,436 |
| ota_bias | MR0 to MR23 in eight rows, one per device type and length, each mirror interdigitated with its diode | 9,116 |
| ota_cmfb | the four sense devices in one common-centroid row, the sinks of each sense pair in a row of their own, the two R_S strips side by side, the loads ML and their cascodes MK in two PMOS rows | 13,520 |
| ota_core | six device rows with the a half left of the centre line and the b half mirrored, ota_pair and ota_ca on the centre line, C_N and C_IN beside ota_ca | 49,836 |
| ahuja_ota | ota_core above ota_bias and ota_cmfb, their shared nets joined in a band between them, an outer p+ ring | 93,371 |
| rauch_net | C1 as one cap_cmim array with no dummies, the two C2 arrays in one ring of narrow dummy units, R1 and R2 of both halves as single rppd strips in one row mirrored about its centre line (R1p R2p R2n R1n) with a dummy strip at each end, in a p+ ring | 37,807 |

The areas are sign-off's figures CELL.area_um2 (`signoff run signoff/rauch_lpf.toml` on commit f7c42f3, the design point re-sized for the extracted wiring of section Extracted wiring). A cell that holds others is drawn in one Magic session with them: its script draws and saves each cell below it first, so the generator's device cells get one name each, and the GDS step puts EXTBlock into the cell that holds each rppd body, so a resistor keeps it wherever its cell is placed. The netlist step writes the CDL of such a cell with the subcircuits of every cell that it holds.

### Device rows

ota_bias, ota_cmfb and the rows of ota_core are drawn from device rows (sawless_sizer/layout/rows.py). A row holds one-finger devices of one kit device and one length, placed from a pattern string in which each letter is a device of the row and D a dummy, for example `D A B C C B A D` for a diode A and its copies B and C. Every device is split into two halves mirrored about the row's centre, so its centroid lies on that centre, and a device with an odd finger count is refused. This is why the sizer draws every device of ota_bias and ota_cmfb in an even number of fingers. A pattern that leaves out a device, names a letter that is no device of the row, puts a dummy inside the row or places a device's fingers a different number of times than it has is refused with a message. The row lists of both cells come from sawless_sizer/floorplan.py, which the netlist step reads too, so the dummies of every row are in the netlists (MD1, MD2 and so on, each tied to its rail).

| Part | Layers and rule |
|---|---|
| fingers | the generator's one-finger device with its gate contact below the channel and metal1 terminals only, placed at the pitch of its diffusion plus 0.42 µm (2.1 µm for a PMOS of L = 1 µm), not of its n-well |
| dummies | Metal1 over the whole finger, reaching into the ring, so gate, source and drain sit on the rail |
| tracks | one horizontal Metal2 track per net below the row for the gates and one per net above it for sources and drains, 0.4 µm wide at a 0.8 µm pitch |
| stubs | Metal1 from every gate, source and drain to its track, with a via1 on the track |
| ring | a closed p+ ring tied to vss around every NMOS row and the R_S strips, a closed n+ ring tied to vdd around every PMOS row in an n-well of its own that reaches 0.62 µm past the ring |
| channel | Metal3 straps left of the rows, one per port and per net with more than one track, each track reaching its strap through a via2, and a Metal1 tab from every ring to its rail strap |
| ports | Metal4 over the port's strap, labelled in the top cell |

Rings of neighbouring rows stand 1.6 µm apart between NMOS rows, 2.0 µm between an NMOS and a PMOS row and 3.1 µm between PMOS rows, so that two n-wells keep 1.8 µm apart (NW.b1). A net that is both a gate and a drain in one row, such as a diode's, has a track on each side, joined in the channel.

| Cell | Row | Device, L (µm) | Devices (fingers x finger width, µm) |
|---|---|---|---|
| ota_bias | tail_mirror | NMOS, 2 | MR0 (4 x 3.63), MR1 (4 x 3.63), MR2 (4 x 3.63), MR3 (4 x 3.63), MR12 (2 x 3.54) |
| ota_bias | cascodes_n | NMOS, 0.5 | MR19 (2 x 3.7), MR20 (2 x 3.7), MR21 (2 x 3.7), MR22 (2 x 3.7), MR13 (2 x 3.7), MR16 (2 x 0.59) |
| ota_bias | diode_bias_n | NMOS, 5 | MR14 (2 x 1.56) |
| ota_bias | battery_n | NMOS, 0.45 | MR15 (2 x 0.35) |
| ota_bias | source_mirror | PMOS, 1 | MR7 (4 x 2.79), MR4 (4 x 2.79), MR5 (4 x 2.79), MR6 (4 x 2.79) |
| ota_bias | cascodes_p | PMOS, 0.5 | MR8 (2 x 2.42), MR17 (2 x 2.42), MR18 (2 x 2.42), MR23 (2 x 2.42), MR11 (2 x 2.32) |
| ota_bias | diode_bias_p | PMOS, 5 | MR9 (2 x 3.95) |
| ota_bias | battery_p | PMOS, 0.4 | MR10 (2 x 1.12) |
| ota_cmfb | sense | NMOS, 1 | MS1o (8 x 4.58), MS1r (8 x 4.58), MS2o (8 x 4.58), MS2r (8 x 4.58) |
| ota_cmfb | sinks_1 | NMOS, 2 | MT1o (18 x 4.99), MT1r (18 x 4.99) |
| ota_cmfb | sinks_2 | NMOS, 2 | MT2o (18 x 4.99), MT2r (18 x 4.99) |
| ota_cmfb | loads | PMOS, 1 | MLc (28 x 4.92), MLr (28 x 4.92) |
| ota_cmfb | cascodes | PMOS, 0.5 | MKc (12 x 4.99), MKr (12 x 4.99) |

ota_bias holds eight rows because a row holds one length, and the bias generator uses four lengths of each type. For the same reason ML (L = 1 µm) and MK (L = 0.5 µm) of ota_cmfb are two PMOS rows, not one. The sinks of each sense pair share a row, so the sinks of the two pairs are matched within a pair only. The R_S strips of ota_cmfb lie side by side along x in their own p+ ring, each strip's left head reaching its track directly and its right head returning on a track above or below the strips.

### Op-amp core

ota_core (sawless_sizer/layout/ota_core.py) stacks its parts from the bottom up on one centre line. The a-half devices of every row lie left of the centre line and the b-half devices mirror them on the right, so every matched pair shares a row. The two halves' nets of one kind share the height of their tracks in a row (bpn the height of bpp, and so on), and the straps of the b half stand in a channel of their own on the right, so each half's node B and node C wiring is the mirror of the other's.

| Place | Contents |
|---|---|
| bottom row | sinks: MN5a, the tail M0 in the middle, MN5b |
| above it | ota_pair, its dp (bpp), inp and tail straps on the left and dn (bpn) and inn on the right, each carried up on Metal4 to a Metal2 track |
| capacitor band | ota_ca on the centre line. C_N of each half beside it, one unit with its bottom plate on the input and nothing on Metal4 under it, CNb left (bottom plate inp, top plate bpn) and CNa right (bottom plate inn, top plate bpp). The C_IN units beyond them, two per side with their plates joined, turned opposite ways: the left pair has its bottom plate on inp and its top plate on inn, the right pair the reverse. |
| above the band | node C's rows together: cascodes_n (MBn, MXn), outputs_n (MOn), outputs_p (MOp), cascodes_p (MXp, MBp), and on top sources (MP3c, MP3) |

Each C_N top plate is reached by the TopMetal2 bus of its node in ota_ca carried across the gap (bpp to CNa on the right, bpn to CNb on the left), so the cross-coupling needs no crossing of wires. The bottom plates of C_N and C_IN and the TopMetal1 of C_IN come up past the plates to stairs of vias down to Metal3 and join Metal2 tracks above the band: inp from CNb and the left C_IN pair runs to the left channel and to the top plates of the right C_IN pair, and inn mirrors it. The routes of inp and inn to C_N and to the pair are the same lengths on the same layers, and their couplings to the other half's node B read back as 5.85 fF (inp to bpn) and 5.93 fF (inn to bpp) beside a C_N of 957 fF (section Extracted wiring).

| Row | Device, L (µm) | Devices (fingers x finger width, µm) |
|---|---|---|
| sinks | NMOS, 2 | MN5a (17 x 4.91), M0 (54 x 4.92), MN5b (17 x 4.91) |
| cascodes_n | NMOS, 0.5 | MBna (2 x 3.47), MXna (18 x 4.85), MXnb (18 x 4.85), MBnb (2 x 3.47) |
| outputs_n | NMOS, 0.45 | MOna (5 x 4.79), MOnb (5 x 4.79) |
| outputs_p | PMOS, 0.4 | MOpa (16 x 4.74), MOpb (16 x 4.74) |
| cascodes_p | PMOS, 0.5 | MXpa (12 x 4.77), MBpa (6 x 4.56), MBpb (6 x 4.56), MXpb (12 x 4.77) |
| sources | PMOS, 1 | MP3ca (35 x 4.97), MP3a (12 x 4.97), MP3b (12 x 4.97), MP3cb (35 x 4.97) |

The ports, rails, bias nets, tail, node B and the a-half nets are strapped in the left channel and the b-half nets in the right one. The straps of inp, outp, bpp and bnp (and inn, outn, bpn and bnn) stand with an empty place between any two, so node B of a half couples to neither the other node B nor the input through the channel. Node C joins only the four rows in the middle, so its straps stand right beside those rows and its tracks stay 20 to 30 µm long. In a first drawing with every strap in the outer channels and the rows in the order of the floorplan table (NMOS rows, pair, band, PMOS rows), the tracks of node C ran 150 µm to the channel, and the read-back gave 89 to 115 fF on each node C net. Moving node C's straps next to its rows brought it to 30 to 36 fF (`make wiring` on the extraction of `signoff run --only drc,lvs,pex`, both drawings on the design point of commit 75ad054).

### Whole op-amp

ahuja_ota (sawless_sizer/layout/ahuja_ota.py) places ota_core on top and ota_bias and ota_cmfb side by side below it. Between them a band of Metal3 levels, one per net, joins outp, outn, cmc, the seven bias nets, vdd and vss (the rails 1.2 µm wide): every port strap of the three cells that carries one of these nets is carried on Metal4 up or down to its level. The cells below are shifted sideways, in steps of 0.5 µm, until no Metal4 wire of one net comes within 0.4 µm of another's. An outer p+ ring around the whole cell is tied to the vss level at its left side. The ports inp, inn, outp and outn are labelled on Metal4 over ota_core's straps, vcm over ota_cmfb's and iref over ota_bias's, and vdd and vss on their levels in the band, all in the top cell.

### Rauch network

rauch_net (sawless_sizer/layout/rauch_net.py) holds the passive network of both halves in 390.9 × 96.7 µm. C1 lies on the left as one cap_cmim array of columns three units high. Each column is merged into one plate of each kind and turned one way, a (top plate on xp) and b (top plate on xn) taking turns, so the array mirrored about its centre line swaps them and both inputs carry the same bottom plate. The a columns reach a Metal5 bus above the array with their bottom plates and the b columns one below it, the top plates join on two TopMetal2 buses across the lowest row, and each bottom plate bus meets its top plate bus right of the array. C1 has no matching partner and no dummies (finding R8). Right of C1 a channel of Metal3 straps, one per port with Metal4 over it, joins the parts, and every part reaches it on a Metal2 track. Beside the channel stand the C2 arrays over the resistor row. C2p and C2n are one column of two units each, C2p left of the centre line and C2n right of it, inside one ring of narrow dummy units 3 µm wide. Their bottom plates run on Metal4 buses in the gap between the two rows and their top plates on TopMetal2 buses, as in ota_ca. R1 and R2 of both halves are single rppd strips 1 µm wide, lying along x from the top down in the order dummy, R1p, R2p, R2n, R1n, dummy, so that the row is mirrored about its centre line, in one p+ ring tied to vss. Each dummy strip is as long as R1. The dummy strips and dummy units are tied to vss and listed in both netlists (XRD1, XRD2, XCDside, XCDedge, XCDcorner), and the kit's KLayout LVS deck fails when either kind is left out of the CDL.

| Part | Drawn | Size (µm) |
|---|---|---|
| C1 | 30 units of 28.64 µm, 10 columns of 3, 15 units each way | 305.6 × 91.1 of plates |
| C2 | 2 units of 25.77 µm per half, ring of 4 side, 4 edge and 4 corner dummies | 64.7 × 66.5 |
| R1, R2 | strips of 33 and 19.2 µm, two dummy strips of 33 µm, p+ ring | 37.1 × 17.2 |
| rauch_net | | 390.9 × 96.7, 37,807 µm² |

The unit sides give the least drawn area of C1 and C2 with their spacing for the capacitance that the sizer asks for (37.06 pF for C1 between the inputs, 2 pF for each C2). A larger unit loses less area to the gap and plate overhang around it, up to the generator's largest unit of 30 µm, but the rounding to whole units must keep the capacitance where the centring put it, and the units must fill the array. C1 is drawn in three rows, so that it is as tall as the C2 ring and the resistor row beside it, and its columns alternate in orientation, so a count that does not fill whole columns of both kinds leaves the array ragged. At 28.64 µm C1 comes to 30.008 units, and 30 units fill ten columns, fifteen each way. At 30 µm C1 rounds to 27 units, 1.3 % low, which raises f0 by 0.6 % and lowers Q to 0.702, in a larger ragged array. C2 needs at least two units per half at 30 µm or less, and two units of 25.77 µm give 2.0005 pF. The areas below are the drawn plates of each array in this floorplan, the C2 ring included. The C2 core stands in columns two units high, so the netlist and layout steps refuse a design point with an odd number of C2 units per half and name layout.c2_unit.

| Capacitor | Unit side (µm) | Units | Capacitance at typ | Array (µm) | Area (µm²) |
|---|---|---|---|---|---|
| C1, before | 20 | 61 | 36.80 pF | 483.2 × 65.2 | 31,505 |
| C1 | 28.64 | 30 | 37.05 pF | 305.6 × 91.1 | 27,846 |
| C1 | 29.65 | 28 | 37.06 pF | 315.7 × 94.1 | 29,723 |
| C1 | 30 | 27 | 36.58 pF | 319.2 × 95.2 | 30,388 |
| C2, both halves, before | 6 | 36 per half | 1.979 pF | 297.2 × 27.0 | 8,024 |
| C2, both halves | 18.16 | 4 per half | 1.990 pF | 89.8 × 51.3 | 4,611 |
| C2, both halves | 25.77 | 2 per half | 2.001 pF | 64.7 × 66.5 | 4,308 |

`make guard-ring` does not judge rauch_net, because the rule judges the rings around MOS gates and fails a cell with none (`guard ring: FAIL rauch_net: no gates (GatPoly over Activ) in the cell`), so the p+ ring of the resistor row has no check of its own, and neither have the R_S strips of ota_cmfb. Sign-off extracts rauch_net with capacitance only (`parasitics = "c"`), because Magic's resistance extraction can fail on a cell with no MOS.

### Faults of the layout

open_cmfb_sense (tests/faults/open_cmfb_sense.py) cuts the Metal2 track of outp in a copy of the built ota_cmfb, 1 µm wide and beside its strap, so the gates of MS1o lose the port outp. Sign-off's lvs must then fail on ota_cmfb. It is a [[fault]] entry of signoff/rauch_lpf.toml with `fails = "lvs"`.

half_ca (tests/faults/half_ca.py) halves the C_A capacitors in a copy of a built GDS that holds ota_ca at any depth. The core units of ota_ca, those inside its ring of dummies, are pointed at a renamed copy of their cap_cmim cell, in which the MIM keeps the lower half of its height and only the Vmim vias that still fit at the generator's enclosure. Magic then extracts each unit as a cap_cmim of half the area (7.29 by 3.645 µm in place of 7.29 µm square, in the Magic extraction that tests/test_faults.py runs on the built ota_ca of commit 7788f7e). The dummies, and any other cell that places the same unit cell, keep the cell as drawn. The script fails on a file that cannot be read, on a layout with no ota_ca and on an ota_ca with no core unit. It runs on the built ahuja_ota as the [[fault]] entry half_ca, and sign-off's pm_dm row must then fail (section Sign-off).

quarter_pair (tests/faults/quarter_pair.patch) sets ota_pair.w of a copy of the design point to a quarter, 68 fingers of 1.23 µm per device in place of 4.93 µm, and is not re-sized. Its build writes the netlists and every layout again, so the pair is narrow in both. tests/test_faults.py checks both faults on the built ota_ca and on a patched copy of the design point.

### Time

These are the times that ota_bias and ota_cmfb add, measured one step at a time on this machine's 8 cores with nothing else running, on commit 3f0a09c.

| Step | ota_bias | ota_cmfb | How it was measured |
|---|---|---|---|
| `make` (layout) | 8.0 s | 5.4 s | `sawless-sizer layout --cell` of each cell; ota_pair takes 2.6 s and ota_ca 4.3 s |
| `make lvs-klayout` | 8.2 s | 8.9 s | the run_lvs.py times that `make test` on commit 7bc482d printed |
| `make guard-ring` | under 1 s for both | | `make test` on commit 7bc482d |
| pytest | about 32 s for both | | `pytest --durations` of tests/test_rows.py, tests/test_lvs_klayout.py and tests/test_guard_ring.py: the read-back of the stubs (5.8 and 3.2 s), half of the four KLayout LVS runs of the built cells (24.5 s), open_cmfb_sense against the KLayout LVS check (about 7 s) and the guard ring cases on the built rows (about 3.5 s) |
| `signoff run`, drc, lvs and pex | 2.1 s for both | | `signoff run --only drc,lvs,pex` with and without the two cells, 11.7 against 13.7 s |
| `signoff run`, spec | 5 s for both | | `--only spec,faults`, 78 against 83 s, because the cmloop bench runs on their extraction |
| `signoff run`, faults | none measurable | | open_cmfb_sense runs beside the slower faults, 116 s with three faults and 107 s with four |

The four files of tests that this step added or grew (tests/test_rows.py, tests/test_lvs_klayout.py, tests/test_cdl.py and tests/test_guard_ring.py) take 91 s together, 150 tests. The whole sign-off took 3 min 19 s (`signoff run` on commit 6024303). The whole of .ci/run on a clean clone of commit adc0fc7 with an empty HOME took 32 min 48 s on 8 cores: the build 342 s (virtual environment, tables, sizing, netlists and layouts), `make test` 1,311 s (pytest 16 min 41 s with 884 passed and 10 expected failures, characterise 272 s) and sign-off 315 s. That leaves 27 minutes of the 60-minute budget for ota_core, ahuja_ota, rauch_net and rauch_lpf, whose extracted benches, layout faults and 40 offset samples the plan puts at 20 to 30 minutes of sign-off, so the budget holds only if pytest moves to parallel workers.

rauch_net adds these, measured on commit 6dda194 on the 8 cores while other work shared them: 6.2 s of `make` (`sawless-sizer layout --cell rauch_net`, against 2.3 s for ota_pair, 3.8 s for ota_ca, 9.7 s for ota_bias and 5.0 s for ota_cmfb in the same run), 6.5 s of `make lvs-klayout` (its run_lvs.py time), nothing of `make guard-ring`, which does not judge it, and 3 s of `signoff run --only drc,lvs,pex` (19.2 against 16.3 s with rauch_net left out). Its tests take about 31 s of pytest: the KLayout LVS runs of a layout with a C1 unit removed (9.5 s) and of a CDL without its dummy strips (6.8 s) or dummy units (7.1 s), and its share of the LVS runs of the built cells (6.5 s). The nine files of tests that this step added or grew took 140 s together, 411 tests (`pytest --durations` on commit 6dda194).

ota_core and ahuja_ota add the following, measured on this machine's 8 cores on commits e5560e3 and f7c42f3. A cell that holds others draws them again in its own Magic session, so ota_core takes 13.5 s of `sawless-sizer layout` and ahuja_ota 22 s, and the layout of all seven drawn cells takes 59 s. Their KLayout LVS runs take 9.4 and 9.9 to 12.4 s, and `make guard-ring` judges both in about 2 s. pytest of `make test` grew to 17 min 4 s for 1,085 tests (against 13 min 52 s for 884 on commit 7788f7e), mostly through the KLayout LVS runs and the read-back of the stubs of the new cells. The whole sign-off took 10 min 8 s on commit e5560e3 (against 3 min 19 s on commit 6024303): 46 s of drc, lvs and pex on seven cells, 244 s of spec with the loop, cmloop, noise and offset benches on the extracted op-amp, and 362 s of faults, in which half_ca, quarter_pair and quarter_pair_loop each extract the damaged op-amp again and run their row at the seven corners.

## Guard rings

rules/guard_ring.py is a KLayout rule that judges the drawn cells that hold transistors, the cells listed in RING_CELLS in the Makefile. `make guard-ring` runs it on build/gds/CELL.gds of each of them and prints one PASS or FAIL line per cell, and it exits non-zero when any cell fails. You can run it on other files with `.venv/bin/python rules/guard_ring.py GDS CELL [GDS CELL ...]`. The rule reads each cell flat and takes every piece of GatPoly over Activ as a gate, an NMOS gate when it lies outside NWell and a PMOS gate when it lies inside.

| Gates | Must lie in the hole of |
|---|---|
| NMOS | the innermost closed p+ ring around them (Activ under pSD outside NWell), and that ring must hold no other p+ diffusion |
| PMOS | a closed n+ ring (Activ in the n-well, not under pSD) inside their own n-well, which must hold every PMOS gate of that well |
| every NMOS gate of ota_pair | one closed p+ ring, the input pair's own |

Each of these rings needs contacts under Metal1 on all four sides. The innermost ring is taken so that an outer ring around several rows never stands in for the open or missing ring of one row. Metal1 and Metal2 may cross a ring, but GatPoly across it opens its diffusion. A gate across an n-well edge fails, and so does a cell with no gates, so ota_ca, which holds only MIM capacitors, is not in RING_CELLS. A missing or unreadable GDS and a missing cell fail as well. A failure names the cell, the kind of ring, how many gates lie outside it and where one of them is, in µm.

## KLayout LVS

`make lvs-klayout` runs rules/lvs_klayout.py with `$PYTHON_EXE`, and stops with a message when that variable is not set. For each cell in CELLS it runs the kit's run_lvs.py in deep mode (flat mode merges the generator's terminal labels into the cell's nets) on build/gds/CELL.gds against views/CELL.cdl in a fresh folder build/lvs_klayout/CELL/, reads the report CELL.lvsdb and prints a PASS line with the devices and nets matched or a FAIL line with the reason. run_lvs.py exits with 0 when the netlists differ, so the check judges the report itself. A cell fails on a missing GDS or CDL, a run that exits non-zero or takes over 600 s, a missing, empty or unreadable report, a layout from which no device is extracted, any circuit, net, pin or device that does not match, an error in the report (a port mismatch, for example), and a deck log that does not say that the netlists match. The deck compares the summed W of MOS fingers and the area of MIM units exactly, so every drawn size must lie on the 10 nm grid of the kit's generators.

In the run of `make lvs-klayout` on commit 489d4eb, on the 8 shared cores, run_lvs.py took 8.0 s for ota_pair, 7.2 s for ota_ca, 7.9 s for ota_bias and 8.3 s for ota_cmfb, 32 s in all, of which the KLayout deck itself took 2.8 to 3.9 s per cell.

rauch_net took 6.5 s in the run of `make lvs-klayout` on commit 6dda194, where every cell passed. The deck extracts its C1 as two cap_cmim of 15 units, one per orientation, and its two dummy strips, which lie in parallel from vss to vss, as one rppd with m = 2, against the two XRD lines of the CDL. A CDL without the dummy strips or without the dummy units fails, because the deck finds layout devices with no schematic partner.

## Sign-off

The project needs the command `signoff`, which judges what the project builds and writes nothing into it. Run it from the project's root after `make`:

```sh
signoff run signoff/rauch_lpf.toml
```

Only `SIGNOFF PASS` on its last line means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending with its reason. rauch_lpf, the one cell not drawn yet, has `layout = ""` in signoff/rauch_lpf.toml, so sign-off notes it, runs no DRC, LVS or extraction on it and holds the rows of its benches to the schematics (the items ROW/schematic). The configuration adds one row of the project's own, startup, which holds error_mv of the startup bench at 300 mV or less at every corner, for case 1 of the second review. The specification's limits are in signoff/rauch_lpf.limits.toml, a locked copy that must not be edited.

Every bench that holds only drawn cells runs on sign-off's extraction. The loop rows (loop, cmloop), noise and offset hold ahuja_ota and rauch_net, or ota_core, ota_cmfb, ota_bias and rauch_net, and are met at the seven corners:

| Row | Limit | Extracted, worst of 7 corners | Corner | Extracted at tt_3v3_27 |
|---|---|---|---|---|
| loop gain at 2 MHz | ≥ 20 dB | 22.56 dB | ss_3v0_125 | 24.56 dB |
| phase margin, differential | ≥ 55° | 71.09° | ff_3v6_m40 | 74.71° |
| gain margin, differential | ≥ 10 dB | 17.11 dB | ff_3v6_m40 | 20.07 dB |
| phase margin, common mode | ≥ 55° | 74.46° | ff_3v6_125 | 78.54° |
| gain margin, common mode | ≥ 10 dB | 20.10 dB | ff_3v6_m40 | 21.05 dB |
| noise at 1 MHz | ≤ 20 nV/√Hz | 10.36 nV/√Hz | ss_3v0_125 | 7.97 nV/√Hz |
| offset σ, 40 samples | ≤ 2 mV | 0.873 mV | tt_3v3_27 | |

These are the figures of `signoff run signoff/rauch_lpf.toml` on commit f7c42f3, which took 14 min 12 s on the 8 cores while a characterisation shared them. The binding rows of rauch_lpf (supply, swing, f0 and zt) and the project's own row startup are met on the schematics of rauch_lpf, whose ahuja_ota and rauch_net are the extracted ones, and stay pending until rauch_lpf is drawn. Of its stretch rows, hd3 is met, psrr is missed at every corner, and area is missed by the drawn cells alone (ahuja_ota 93,371 µm² and rauch_net 37,807 µm² against the specification's 50,000 µm²).

At tt_3v3_27 the extraction and the schematics differ in two ways that pull against each other. The extracted netlist without its 447 wiring capacitors differs from the schematic in the drawn source and drain areas and perimeters of every finger, where the schematic leaves them to the model's pre-layout estimate, and it gives more margin. The wiring then takes part of it back.

| Figure at tt_3v3_27 | Schematics (characterise) | Extracted, wiring capacitors left out | Extracted (sign-off) |
|---|---|---|---|
| loop gain at 2 MHz | 24.48 dB | 24.75 dB | 24.56 dB |
| phase margin, differential | 74.77° | 78.63° | 74.71° |
| gain margin, differential | 18.34 dB | 21.49 dB | 20.07 dB |
| loop gain at 2 MHz, common mode | 20.95 dB | 22.76 dB | 21.94 dB |
| phase margin, common mode | 72.99° | 76.07° | 78.54° |
| gain margin, common mode | 21.80 dB | 24.81 dB | 21.05 dB |

The schematic figures are those of `sawless-sizer characterise` on commit f7c42f3, the extracted ones those of `signoff run` on the same commit, and the middle column a rerun of sign-off's decks of that run with the wiring capacitors removed from the extracted netlists. The wiring lowers the differential phase margin by 3.9° and its gain margin by 1.4 dB, and the common-mode gain margin by 3.8 dB. Node B carries most of it (352 to 360 fF on bpp and bpn, section Extracted wiring), but the split between nets was not measured.

The drawn cells are extracted with capacitance only ("c"), except ota_pair and ota_ca, which no bench holds on their own and which keep wiring resistance ("rc"). Magic's resistance extraction ties the bulk terminals of MOS fingers to vss through resistors of up to 1e15 Ω, and with those the cmloop bench found no operating point at the three sign-off corners at -40 °C (finding R29 of the design review), so the wiring resistance of ahuja_ota is not simulated. rauch_net holds no MOS, and Magic's resistance extraction can fail on such a cell. Sign-off simulates with a shunt of 1e10 Ω from every node to ground (`rshunt` in the [spice] table of signoff/rauch_lpf.toml): the extraction holds every finger as a device of its own, and at ss_3v0_m40 ngspice's gmin and source stepping failed on it without the shunt (finding R30).

| Fault | Planted by | Must fail | Result on commit f7c42f3 |
|---|---|---|---|
| guard_ring_gap | a cut in the input pair's guard ring | `make guard-ring` | caught |
| swap_ca_cp | tests/faults/swap_ca_cp.patch, C_A and the output gates' capacitance swapped in the half circuit, only `predict` run again without re-sizing | `sawless-sizer compare` | caught in CI, where `make test` has characterised the design point first |
| quarter_mp3c | 9 of the 47 MP3 fingers of each half on cmc in a copy of the design point | spec:startup | caught |
| open_cmfb_sense | a cut in the outp sense track of the built ota_cmfb | lvs | caught |
| half_ca | tests/faults/half_ca.py, the C_A units of the built ahuja_ota at half their area | spec:pm_dm | caught, 45.91° at ff_3v6_m40 and under 55° at five of the seven corners |
| quarter_pair | tests/faults/quarter_pair.patch, the input pair at a quarter of its width in netlist and layout, not re-sized | spec:noise | reported caught, but only through ss_3v0_m40, where the faulted op-amp found no operating point and the bench read 1,139 nV/√Hz; at the six corners that converged the noise stays under the limit, 16.53 nV/√Hz at most (ss_3v0_125), so the catch is spurious (findings R19 and R30, listed in signoff/pending) |
| quarter_pair_loop | the same patch | spec:loop_gain | caught, 18.57 dB at ss_3v0_125 and under 20 dB at four corners |

The design is never made noisier so that quarter_pair is caught: with the pair at a quarter width the noise stays under the specification's 20 nV/√Hz wherever the bench converges, and the loop gain row catches the same patch. On commit e5560e3 the same fault converged at every corner, stayed under the limit (16.49 nV/√Hz at most) and was listed as not caught.

.ci/run installs what it uses, runs `make`, `make test` and the whole sign-off, then `make wiring` on sign-off's extraction, prints signoff/pending and fails when any step fails.

## Extracted wiring

The nets of node B (bpp, bnp, bpn, bnn) and node C (cpp, cnp, cpn, cnn) set the gain margin, and the sizer adds a wiring allowance from the design file to each of them. After sign-off has extracted ahuja_ota, `make wiring` reads the wiring of these nets back from the flat netlist that sign-off leaves in build/signoff/rauch_lpf/netlists/ahuja_ota.spice and holds it against the allowances of the design point. It fails while that netlist is missing, so it is not part of `make test`. You can run the command on another netlist or cell yourself:

```sh
sawless-sizer wiring build/design/rauch_2m.json --netlist build/signoff/rauch_lpf/netlists/ahuja_ota.spice --cell ahuja_ota
```

The wiring of a net is the sum of every extracted capacitor between it and any other net, vss and 0 included, each counted once. A net is found under its own name, under its name inside instances (xcore_bpp for bpp in instance xcore) and, with resistance extraction, as its pieces (bpp__1, bpp__2), which are added up. A capacitor between two pieces of one net is left out, because it is no wiring to another net. Device lines are not wiring, and neither is a cap_cmim unit written as a C line. Instance names are read as x followed by letters and digits (xcore, xpair, xca), so a net inside an instance whose name holds an underscore is reported missing.

| Printed line | Contents |
|---|---|
| one per net | extracted wiring and allowance in fF, the design file key of the allowance, within or OVER by how much, and the name and number of pieces under which the net was read |
| most loaded net | the net with the most wiring |
| worst excess | the net furthest above its allowance, or the least below it when every net is within |
| one per key | the larger extracted value of the key's two nets, in farad, ready to go into the design file |
| coupling | the wiring from inp to bpn and from inn to bpp beside the drawn C_N, and which of the two is larger by how much |

Each input's coupling to the node B net of the other half lies in parallel with that half's C_N, so a difference between the two couplings unbalances the neutralisation. The couplings are printed only and hold no limit.

The allowances are the keys wiring_bp (bpp, bpn), wiring_bn (bnp, bnn), wiring_cp (cpp, cpn) and wiring_cn (cnp, cnn) of the [sizing] table, in farad. A design file that still has wiring_b and wiring_c is read with wiring_b for both node B keys and wiring_c for both node C keys, and the command prints a line that says so. The design point holds the design file's values that it was sized from and the drawn C_N. You can give the design file instead, and the couplings are then printed without C_N.

The command writes the same figures to build/wiring/CELL.csv. It exits non-zero on a missing or empty netlist, a netlist with no .subckt of the cell, no .ends or no wiring capacitor at all, a call of another cell, a capacitor line with other than four fields or with a value that is no number (2.2f and 2.2e-15 are numbers), a net that is missing or found under two names, and a net with no wiring capacitor. A net more than 1e-21 F above its allowance is printed as OVER and also makes the command exit non-zero, unless you give `--report-only`.

A net above its allowance that signoff/pending lists as `sizer:wiring:NET` is printed as pending and does not fail the command, and a listed net that lies within its allowance fails it, because its row must then be removed. `--pending` names another list.

| Net | Extracted (fF) | Allowance (fF) | State |
|---|---|---|---|
| bpp, bpn | 360.32, 352.35 | 360 (wiring_bp) | bpp over by 0.32 fF, pending |
| bnp, bnn | 121.54, 119.30 | 120 (wiring_bn) | bnp over by 1.54 fF, pending |
| cpp, cpn | 39.24, 38.17 | 40 (wiring_cp) | within |
| cnp, cnn | 47.80, 48.19 | 45 (wiring_cn) | over by 2.80 and 3.19 fF, pending |
| inp to bpn, inn to bpp | 5.85, 5.93 | | beside C_N of 957 fF |

These are the figures of `make wiring` on sign-off's extraction of ahuja_ota in `signoff run` on commit f7c42f3. Of bpp's 360 fF, 128 fF couple to tail inside ota_pair, where the dp and tail buses run side by side along the pair's rows. Of cnp's 48 fF, 20 fF couple to bnp, the drain and source of MXn, whose tracks and stubs lie side by side in its row.

When a net is above its allowance, the margins that the sizer predicted do not hold for the drawn layout. Set each key that has a net above its allowance to the value of its key line in the design file, run `make size` and `make predict` again, and draw the cells again from the new design point. Use `--report-only` to collect the extracted values for that re-size without failing the run.
