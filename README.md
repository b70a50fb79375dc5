# drainshift

drainshift sizes, lays out and characterises level shifters that carry a near-threshold core signal (VDDL of 0.45 to 0.6 V) up to a 1.8 V I/O domain on SKY130. You describe a target in a sizing record, and drainshift writes the SPICE netlist, tiles a Magic layout from hand-drawn leaf cells, and gives the benches that the sign-off runs. The same cell is meant to be reused on chips with different core supplies, so every figure is held over the whole VDDL range.

## The cell

The one-bit shifter `shifter` is a cross-coupled pair with current-limited PMOS loads and a VDDH output inverter. The pull-downs are `nfet_01v8_lvt` devices in an isolated p-well inside deep n-well. That p-well is forward biased from the VBB pin through a `res_xhigh_po_0p35` resistor of about 1 Mohm, which lowers the pull-down threshold without a low-impedance path from VBB into the substrate.

| port | direction | domain | function |
| --- | --- | --- | --- |
| A | input | VDDL | data in, 0 to VDDL |
| Y | output | VDDH | data out, equal to A, 0 to VDDH |
| VDDL | supply | | core supply, 0.45 to 0.6 V |
| VDDH | supply | | I/O supply, 1.62 to 1.98 V, also biases the deep n-well |
| VBB | bias | | p-well forward bias, 0 to 0.4 V |
| VSS | ground | | ground and substrate |

## What you need

You need a Linux machine with `tclsh` 8.6, `make`, Magic 8.3, ngspice, netgen and KLayout on the path, and the SKY130 kit as `$PDK_ROOT/sky130A`. The sign-off is the `signoff` command, which the project needs but does not ship. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is still listed in `signoff/pending`.

## Quick start

On a fresh machine, two commands build and test the default cell.

```
make          # sizing record to netlist and layout under build/shifter, device tables under build/characterise
make test     # unit tests, ending in "N passed, N failed"
```

`make` also writes `doc/characterisation.md` again from the device tables. It runs ngspice on as many jobs as `nproc` gives, or on `JOBS=N`.

`make signoff` then runs `signoff run signoff/shifter.toml` on the built cell. `.ci/run` does all of this from a clean tree, installs what it uses, and prints the open items.

## Sizing records

A target is one plain Tcl file under `targets/`. The default target is `targets/shifter.tcl`.

| word | values | meaning |
| --- | --- | --- |
| `cell` | name | the subcircuit and layout name |
| `kit` | `sky130` | the process |
| `vddl` | low high | core supply range in V, within 0.45 to 0.6 |
| `vddh` | low high | I/O supply range in V, within 1.62 to 1.98 |
| `load` | farads | output load, positive |
| `vbb` | volts | p-well forward bias, 0 to 0.4 |
| `device` | name kind `-w` `-l` `-fingers` | one device as a row of identical fingers, w and l per finger in um |
| `resistor` | name kind `-l` `-segments` | a resistor as a chain of identical segments, l per segment in um |

drainshift refuses a record with an unknown word or option, a value outside these ranges, or a device that the cell does not use. It then exits non-zero and writes nothing.

## Commands

| command | what it does |
| --- | --- |
| `drainshift netlist RECORD [-out FOLDER]` | writes `CELL.spice` and `operating_point.spice` (the body bias that the benches include) |
| `drainshift layout RECORD [-out FOLDER]` | runs the Magic tiler and writes `CELL.mag` |
| `drainshift record RECORD` | reads and checks a record, and prints it |
| `drainshift characterise RECORD [-out FOLDER] [-jobs N]` | sweeps the ID tables of every unit finger of the record at every corner (default `build/characterise`) |
| `drainshift vth RECORD [-tables FOLDER]` | prints the threshold shift under forward body bias at every corner |
| `drainshift pelgrom [-out FOLDER] [-jobs N]` | runs the Monte Carlo pairs and fits the Pelgrom coefficient of each device kind |
| `drainshift drive RECORD [-tables FOLDER] [-pelgrom FOLDER]` | fits the pull-down's drive at the sizing point and checks it against the table |
| `drainshift report RECORD [-tables FOLDER] [-pelgrom FOLDER] [-out FILE]` | writes `doc/characterisation.md` |
| `drainshift size RECORD [-tables FOLDER] [-pelgrom FOLDER]` | checks the pull-down's drive ratio against the delay limit, prints the pull-down that the conversion criterion asks for at every section and the width at which it predicts failure without margin, and lists the VBB steps that the ratio accepts |

Run the command as `tclsh bin/drainshift`. The default output folder is `build/CELL`. The characterisation commands fail, and exit non-zero, when a table or sample is missing or unreadable, or when a figure leaves the band that `doc/characterisation.md` states for it.

## Repository

| path | contents |
| --- | --- |
| `bin/drainshift` | the command |
| `lib/drainshift/` | the Tcl package: record reader, netlist writer, characterisation, sizing model and command line |
| `targets/` | sizing records |
| `layout/leaf/` | hand-drawn leaf cells |
| `layout/` | the Magic Tcl tiler |
| `benches/` | the ngspice benches that the sign-off runs |
| `signoff/` | configurations, the specification's limits files and the open items |
| `tests/` | tcltest files, with `cases/` for inputs written here and `fixtures/` for files from elsewhere |
| `doc/` | the design-review table, the characterisation report and other documents |
