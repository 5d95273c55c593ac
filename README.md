# huiprimitives

Analog layout primitives for IHP SG13G2 with the 1.2 V sg13_lv devices, and the detector front-end blocks built from them. Every primitive is one parameter class that gives an Hdl21 schematic and a KLayout layout drawn with the kit's SG13_dev PCells from the same sizes: `guard_ring`, `mirror` (with a row form that has no reference device), `diff_pair`, `resistor_array` and `cap_array`. The first block is a shunt-feedback transimpedance amplifier for a silicon photomultiplier (`sipm_tia`), drawn whole from primitive cells and signed off on its extraction, with the 1 pF detector of the specification and with a SiPM equivalent circuit at its input (`doc/sipm_tia.rst`, `doc/sipm_tia_layout.rst`). The second block, a charge-sensitive amplifier with a CR-RC shaper (`csa_shaper`), is sized and checked at transistor level on a flat deck (`doc/csa_shaper_design.rst`), but has no schematic, benches or layout yet, so its sign-off ends `SIGNOFF OPEN` with every row on `signoff/pending`.

## Set-up

On a fresh machine with the tools below, these two commands are the whole set-up:

```
make        # builds the virtual environment, every view from source, runs the own layout checks and the sign-off
make test   # runs the unit tests
```

`make` creates `.venv` on first use with pinned hdl21 7.0.0, ihp-hdl21 7.0.0, klayout, psutil, numpy and pytest, writes the netlists to `build/netlist/` and the layouts to `build/gds/`, fails when the library list of `signoff/sipm_tia.toml` differs from the primitive cells that `sipm_tia` places, runs the project's own layout checks (`make check-layout`) and the wiring-symmetry check of the amplifier's input pair and its mirror cells on their extraction (`make check-symmetry`), and then runs `signoff run signoff/sipm_tia.toml` and `signoff run signoff/csa_shaper.toml`, failing when any of them fails. `make views` builds the views alone, `make design` regenerates the device tables and the sizings (`design/sipm_tia.toml`, `design/csa_shaper.toml`), `make design-check` runs the transistor-level checks of both sized blocks at every corner and crossing and the mismatch sensitivity of `sipm_tia`'s bandwidth at the slow corner (about 5, 10 and 6 minutes, not part of `make`), `make update-views` copies freshly built netlists over the committed ones in `views/netlist/`, which the sign-off compares with the built ones, and `make picture` renders `build/picture/sipm_tia.png` from the built GDS. GDS files are never committed.

Tools needed on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off (DRC, LVS and extraction of every cell, the specification, the committed views). Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every miss is on `signoff/pending`. |
| ngspice 45 | the project's own simulations |
| KLayout 0.30 (`klayout` on PATH) | the own DRC deck `rules/primitives.drc`, run in batch mode |
| IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` | models, SG13_dev PCells and rule decks |
| Python 3.11 | the virtual environment |

The packages named in the specification were all served from PyPI at the pinned versions (hdl21 7.0.0, ihp-hdl21 7.0.0, klayout 0.30.14), and ngspice is the machine's ngspice 45, so no stand-in is used. ngspice runs of the project's own set `PDK=ihp-sg13g2` and write the kit's `.spiceinit` into their run folder, because ngspice loads the kit's OSDI models only from the working folder or from HOME.

`.ci/run` is what CI runs: it installs what it needs, runs `make test` and `make`, and prints `signoff/pending`.

## Layout

| Path | Contents |
|---|---|
| `huiprimitives/` | the primitives, the library's cells taken from the blocks that place them (`cells.py`), and the build (`python -m huiprimitives.build`) |
| `huiprimitives/blocks/` | blocks assembled from primitive cells: the schematic (`sipm_tia.py`) and the layout (`sipm_tia_layout.py`) of sipm_tia |
| `huiprimitives/measure/` | measurements on simulation and extraction output: pair symmetry, the linear range, the worst overshoot, the loop gain and the ringing after a SiPM charge of the benches, and the charge gain, peaking time, baseline residual, charge range and ENC of a charge pulse |
| `benches/sipm_tia/` | the ngspice testbenches of the specification's rows, run by the sign-off |
| `huiprimitives/design/` | the sizing studies of sipm_tia and csa_shaper: corners, device tables, loop model, sizing models, the transistor-level checks of their flat decks and the mismatch sensitivity of sipm_tia's bandwidth |
| `design/` | generated outputs of the sizing study (device tables, sizes and predictions, flat deck, check results, mismatch sensitivity), each naming its generator in its first line |
| `views/netlist/` | generated netlists, committed with their generator named in the first line |
| `rules/` | the own layout checks: the guard ring deck `primitives.drc`, the guard ring and dummy check, LU.b and wide-metal spacing (`python -m rules.check_layout`) |
| `signoff/` | the sign-off configuration, the locked limits, the pending list, and the crossings configuration that `signoff sim` runs outside CI |
| `tests/` | unit tests, their hand-written inputs (`tests/cases/`), and the planted faults that the sign-off applies to a copy (`tests/faults/`) |
| `doc/` | the reference manual (`primitives.rst`), the own layout checks (`layout_checks.rst`), the datasheet of sipm_tia (`sipm_tia.rst`), its layout (`sipm_tia_layout.rst`), its figures at the crossings (`sipm_tia_crossings.rst`), its sizing study (`sipm_tia_design.rst`), the sizing study of csa_shaper (`csa_shaper_design.rst`) and the design review table |
