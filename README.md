# Swelt

Swelt turns a regulator specification into sized, simulated and laid-out SKY130 circuits: an LDO with buffer frequency compensation after the paper "LDO Linear Regulator Using Efficient Buffer Frequency Compensation", the sub-1 V bandgap that feeds it and a 5-bit reference selector, for sensor domains that are power-gated every 1 ms.

The first two cells of the LDO core exist. `ldo_buffer` is a PMOS-input buffer with the two shunt feedback loops of the paper (Section III), M1-M2 and M1-M3-M4, built around a differential pair whose second half is driven from the output through a resistor drop, so that the pass gate sits a fixed shift above the buffer input at every corner. The level above joins its pins FB_DRIVE and FB_GATE, which a probe can break. `ldo_pass` is the sky130_fd_pr__pfet_01v8 pass device. The buffer's benches drive its input from the error amplifier's floor of 0.1 V to its ceiling of VIN - 0.4 V (doc/headroom.rst). Both are drawn by Magic Tcl scripts from the kit's device generators. The sizing tool, the error amplifier, the reference and the selector are not built yet, and signoff/pending lists every item still open.

## Commands

    make          # builds the netlists and layouts and prints the bench figures at tt
    make check    # runs the tests and `signoff run signoff/ldo.toml`

`make` prints the figures of the schematics, because a simulation of the extracted cells starts with an extraction of the 168 pass fingers. `make check` prints signoff/pending, runs every bench on the extracted cells at every corner through `signoff run`, prints the wall time of each bench, and compares the measured p3 of the pass gate with a hand calculation (`make p3-hand`). `make headroom` runs the model probes behind doc/headroom.rst, among them the ceiling of the amplifier's output branch.

## Tools

The project needs these tools on PATH, with the sky130A kit under PDK_ROOT (default /opt/pdk):

| Tool | Use |
|---|---|
| `signoff` | the sign-off command: DRC, LVS, extraction and every specification row |
| ngspice | benches and model probes |
| Magic | layouts, from the kit's device generators |
| netgen, KLayout | run by `signoff` for LVS and DRC |
| tclsh with tcltest | the netlist generator, the probe runner and the tests |
| make | the build |

Only a last line of SIGNOFF PASS from `signoff` means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | schematics as SPICE subcircuits (`ldo_buffer.spice` is hand-written, `ldo_pass.spice` is written by `ldo_pass.tcl`) |
| `layout/` | Magic Tcl layout scripts |
| `benches/` | ngspice testbenches that signoff runs |
| `sweeps/headroom/` | model probes of the headroom report and their runner |
| `signoff/` | `ldo.toml`, the locked `ldo.limits.toml` and `pending` |
| `tests/` | tcltest suite, `cases/` of own inputs, `fixtures/` of files from elsewhere, `faults/` of planted patches |
| `doc/` | headroom report and design review |

Layouts, extracted netlists and simulation output are written to `build/` and never committed.
