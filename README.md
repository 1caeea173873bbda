# sawless-sizer

sawless-sizer sizes, draws and signs off receiver base-band blocks on IHP SG13G2 with the thick-oxide devices sg13_hv_nmos and sg13_hv_pmos, rppd resistors and cap_cmim capacitors. The first block is a fully differential 2 MHz Rauch low-pass whose op-amp is a two-stage Ahuja-compensated amplifier with a class-AB output and a Degrauwe CMFB.

The tool reads a design file, writes SPICE netlists from Jinja2 templates and Magic Tcl scripts that draw each cell with the kit's device generators, and runs Magic in batch to write the GDS. Today it draws the op-amp's two central cells.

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

`make` creates `.venv` and installs the Python packages that the project imports (Jinja2, NumPy, the PyPI build of KLayout's Python module, pytest). The netlists under views/ are generated files and are committed, and `make` rewrites them every time, so a stale copy shows up in `git diff`. Nothing under build/ is committed.

| Target | What it does |
|---|---|
| `make netlist` | writes views/ota_pair.spice and views/ota_ca.spice |
| `make layout` | writes build/layout/CELL.tcl and build/gds/CELL.gds through Magic |
| `make guard-ring` | runs the KLayout guard ring rule on build/gds/ota_pair.gds |
| `make test` | builds, runs pytest and the guard ring rule |
| `make study-ahuja-zeros` | prints the three-node loop model's margins with and without the Ahuja zeros |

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
