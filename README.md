# Swelt

Swelt turns a regulator specification into sized, simulated and laid-out SKY130 circuits: an LDO with buffer frequency compensation after the paper "LDO Linear Regulator Using Efficient Buffer Frequency Compensation", the sub-1 V bandgap that feeds it and a 5-bit reference selector, for sensor domains that are power-gated every 1 ms.

Three cells of the LDO core exist. `ldo_buffer` is a PMOS-input buffer with the two shunt feedback loops of the paper (Section III), M1-M2 and M1-M3-M4, built around a differential pair whose second half is driven from the output through a resistor drop, so that the pass gate sits a fixed shift above the buffer input at every corner. The level above joins its pins FB_DRIVE and FB_GATE, which a probe can break. `ldo_pass` is the sky130_fd_pr__pfet_01v8 pass device. The buffer's benches drive its input from the error amplifier's floor of 0.1 V to its ceiling of VIN - 0.4 V (doc/headroom.rst).

`ldo_core` closes the loop with a PMOS-input folded-cascode error amplifier, current-buffer compensation and the divider (doc/core.rst). The amplifier is sized for matching, its output carries a shelf of a resistor and a capacitor that keeps the phase margin at every load, and its tail follows temperature so that the shelf holds over the corners. Its benches measure stability, load and line regulation, dropout, PSRR, the load-step undershoot, its own supply current, its headroom at ss_cold and the spread of VOUT under mismatch, all on the extracted layout (doc/layout.rst).

The sizing tool `tool/swelt` sweeps the device tables, holds the paper's equations, sizes the pass device, the buffer and, in the core, the divider, the tail's generator, the amplifier's counts, the biases, length and gate capacitor of its common-gate devices, the width of its input pair, the long sleep switches and the compensation from the specification's limits and the design's budgets in `spec/regulator.tcl`, writes the benches of the core from the specification, compares the three buffers of the paper at one bias current, writes the three cells, predicts r_o,buf and p3 of the buffer, models the regulator's loop gain, each for comparison with ngspice, and finds the share of each matched group of the core in the spread of VOUT (doc/tool.rst). The other sizes of the error amplifier (the widths and lengths of its sinks, mirror and bias devices, its biases, shelf and switches) are still the design's choices in `spec/regulator.tcl`. The reference and the selector are not built yet, and signoff/pending lists every item still open.

## Commands

    make          # builds the tables, sizes the pass device, the buffer and the core, writes the netlists and layouts, renders the picture of the core's layout, prints the sizing's comparison with the benches, the buffer comparison, the prediction check, the loop model and its comparison, and the bench figures at tt
    make check    # runs the tests and `signoff run signoff/ldo.toml`

CI (`.ci/run`) runs both, `make` first.

`make` prints the figures of the schematics, because a simulation of the extracted cells starts with an extraction of the 168 pass fingers. `make check` prints signoff/pending, runs the project's two layout checks (`make rings`, a closed guard ring of its kind around every device of every cell, and `make density`, the current density of the pass device's source and drain metal in ldo_pass and ldo_core at the full load and at the wake condition of the sizing (23.83 mA), doc/layout.rst), runs every bench at every corner through `signoff run` with the planted faults on the extracted cells, prints the wall time of each bench, and compares the measured p3 of the pass gate with a hand calculation (`make p3-hand`). `make characterise` runs the benches of ldo_core outside CI over all 32 codes, loads from 0 mA to 5 mA, temperatures from -40 C to 125 C and the crossings of process and passives (doc/characterisation.rst), in about 40 minutes on six cores. `make headroom` runs the model probes behind doc/headroom.rst, among them the ceiling and the floor of the amplifier's output branch, and `tool/swelt headroom` reproduces that report from the tables. `make mismatch` runs the mismatch budget of doc/core.rst, in about 5 minutes on five cores. `make sizing-wide` sizes the second specification of doc/tool.rst, in 6 to 8 minutes on two cores; like `make characterise` and `make mismatch` it is not part of CI, which holds its 60 minutes on two cores since the core is simulated after extraction. The sweeps use every core unless `SWELT_JOBS` sets a count.

## Tools

The project needs these tools on PATH, with the sky130A kit under PDK_ROOT (default /opt/pdk):

| Tool | Use |
|---|---|
| `signoff` | the sign-off command: DRC, LVS, extraction and every specification row |
| ngspice | benches and model probes |
| Magic | layouts, from the kit's device generators |
| netgen, KLayout | run by `signoff` for LVS and DRC |
| Python with the klayout and numpy modules (`PYTHON_EXE`, default python3) | the project's guard-ring and current-density checks of the layouts |
| tclsh with tcltest | the sizing tool, the probe runner and the tests |
| gnuplot (Debian package gnuplot-nox) | the plot of the buffer comparison |
| patch | the planted faults |
| make | the build |

Only a last line of SIGNOFF PASS from `signoff` means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| `tool/` | the sizing tool `swelt` and its Tcl packages in `tool/lib/` |
| `spec/` | the design's choices (`regulator.tcl`) and the committed copies of the sizing of ldo_pass, ldo_buffer and ldo_core |
| `cells/` | schematics as SPICE subcircuits, written by `tool/swelt netlist` |
| `layout/` | Magic Tcl layout scripts, their shared procedures (`lib.tcl`), the KLayout Python checks of guard rings (`rings.py`) and current density (`density.py`), and the renderer of the layout picture (`render.py`) |
| `benches/` | ngspice testbenches that signoff runs |
| `sweeps/headroom/` | model probes of the headroom report and their runner |
| `sweeps/tables/`, `sweeps/buffers/` | the decks of the device tables and of the buffer comparison |
| `signoff/` | `ldo.toml`, the locked `ldo.limits.toml` and `pending` |
| `tests/` | tcltest suite, `cases/` of own inputs, `fixtures/` of files from elsewhere, `faults/` of planted patches |
| `doc/` | headroom report, regulator core, sizing tool and design review |

Layouts, extracted netlists and simulation output are written to `build/` and never committed.
