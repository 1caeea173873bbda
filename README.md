# sawless-sizer

sawless-sizer sizes, draws and signs off receiver base-band blocks on IHP SG13G2 with the thick-oxide devices sg13_hv_nmos and sg13_hv_pmos, rppd resistors and cap_cmim capacitors. The first block is a fully differential 2 MHz Rauch low-pass whose op-amp is a two-stage Ahuja-compensated amplifier with a class-AB output and a Degrauwe CMFB.

The tool builds gm/ID tables of the two HV devices with batch ngspice, reads a design file, writes SPICE netlists from Jinja2 templates and Magic Tcl scripts that draw each cell with the kit's device generators, and runs Magic in batch to write the GDS. Today it builds the tables and draws the op-amp's two central cells.

| Cell | Contents | Ports |
|---|---|---|
| ota_pair | NMOS input pair, ABBA common-centroid rows mirrored row to row, a dummy finger at each row end, closed p+ guard ring | inp inn dp dn tail vss |
| ota_ca | four Ahuja capacitors of cap_cmim units in two rows of columns (ABDC CDBA), ring of narrow dummy units, p+ substrate ring | outp outn bpp bnp bpn bnn vss |

## Building

You need ngspice, Magic, Netgen and KLayout on the PATH, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3.11 or newer. Two commands do the rest:

```sh
make        # virtual environment, netlists in views/, layouts in build/gds/
make test   # unit tests and the project's own checks
```

`make` creates `.venv` and installs the Python packages that the project imports (Jinja2, NumPy, Matplotlib, the PyPI build of KLayout's Python module, pytest). The netlists under views/ are generated files and are committed, and `make` rewrites them every time, so a stale copy shows up in `git diff`. Nothing under build/ is committed.

| Target | What it does |
|---|---|
| `make tables` | builds the gm/ID tables, the Pelgrom coefficients and the passive corner factors in build/tables/ |
| `make netlist` | writes views/ota_pair.spice and views/ota_ca.spice |
| `make layout` | writes build/layout/CELL.tcl and build/gds/CELL.gds through Magic |
| `make guard-ring` | runs the KLayout guard ring rule on build/gds/ota_pair.gds |
| `make test` | builds, runs pytest and the guard ring rule |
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

The rppd sheet resistance and end resistance come from two 2 µm wide resistors of 10 and 20 µm, and the cap_cmim area and edge capacitance from 10 and 20 µm squares, at res_typ/cap_typ, bcs and wcs and at -40, 27 and 125 °C. A quadratic through the three temperatures gives tc1 and tc2 of both.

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
| rppd at typ, bcs, wcs and 27 °C | 258.4, 232.6, 284.3 Ω/sq |
| rppd at typ, -40 and 125 °C | 256.0 and 263.7 Ω/sq |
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

## Design file

designs/rauch_2m.toml holds the sizes that the layout needs. Lengths and widths are in µm and must lie on the kit's 5 nm grid.

| Key | Meaning |
|---|---|
| ota_pair.w, ota_pair.l | width and length of each input device |
| ota_pair.fingers, ota_pair.rows | fingers per device and rows of the array, fingers a multiple of twice the rows |
| ota_ca.unit_w, ota_ca.unit_l | cap_cmim unit size, 2 to 30 µm |
| ota_ca.units | units per capacitor, a multiple of 4 |
| ota_ca.dummy_width | width of the narrow dummy units around the array, 2 to 30 µm |

A design file with a bad value is refused with a message that names the file and the key.

## Sign-off

The project needs the command `signoff`, which judges what the project builds and writes nothing into it. Run it from the project's root after `make`:

```sh
signoff run signoff/rauch_lpf.toml
```

Only `SIGNOFF PASS` on its last line means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending with its reason. The specification's limits are in signoff/rauch_lpf.limits.toml, a locked copy that must not be edited. The planted fault guard_ring_gap cuts the input pair's guard ring in a copy of the build, and `make guard-ring` must then fail.

.ci/run installs what it uses, runs `make`, `make test` and the whole sign-off, prints signoff/pending and fails when any step fails.
