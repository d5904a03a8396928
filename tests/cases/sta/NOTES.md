# OpenSTA leakage cross-check

The script `sta/leakage_power.tcl` gives you an independent figure for the leakage of a Liberty cell. It reads a Liberty file and a one-instance structural netlist into OpenSTA, sets a duty on each input port and reports the total leakage power of the design. The C++ check compares that figure with its own state-weighted sum of the cell's `leakage_power` groups.

## Running the script

Run it with `sta -no_init -no_splash -exit sta/leakage_power.tcl` (OpenSTA 3.1.0). It takes its inputs from the environment.

| Variable | Contents |
| --- | --- |
| `OMBER_LIB` | Liberty file |
| `OMBER_VERILOG` | structural Verilog netlist |
| `OMBER_TOP` | top module name |
| `OMBER_DUTIES` | Tcl list of port/duty pairs (`A1 0.2 A2 0.5 B1 0.7`) |

On success the script prints progress lines, the `report_power` table and exactly one result line, then exits with 0:

```
OMBER_STA_LEAKAGE 2.72000000e-09
```

The value is in watts, taken from the Leakage column of the Total row of `report_power -digits 8`. The script exits with 1 when a variable is missing or empty, a file cannot be read, linking fails, a listed port is unknown or not an input, a duty is outside 0 to 1, or the result line cannot be found. It also exits with 1 when reading, linking or reporting prints any `Warning` or `Error` line, because OpenSTA carries on after most Liberty and Verilog problems (an unknown `related_pg_pin`, for example, only warns and then puts the group in the wrong supply bucket). Note that OpenSTA routes the Tcl `stderr` channel into its own report, so error messages appear on stdout.

## Setting duties

Each listed port is set with

```
set_power_activity -input_ports $port -density 0 -duty $duty
```

The script uses `-density` because `-activity` is refused when no clock is defined. A density of 0 is accepted, so no switching or internal power is counted. Before that, `set_power_activity -input -density 0 -duty 0.5` sets the default for inputs that are not listed, which keep duty 0.5 and are named in the progress output.

## How OpenSTA weights the groups

A duty is the probability that a pin is 1, and OpenSTA treats the pins as independent. The duty set on a port is carried over the net to the instance pin. For each `when` string OpenSTA builds a BDD over the cell's pins and evaluates it by Shannon expansion, P(f) = (1 - d) P(f | x = 0) + d P(f | x = 1), so a full minterm such as `A&!B` gets d(A) (1 - d(B)). The leakage is then the sum of value times P(when) over the groups. If constant propagation (`set_logic_one`, tie cells) makes a `when` true, the value of that group is used alone.

Only groups whose `related_pg_pin` has `pg_type : primary_power`, or that have no `related_pg_pin`, are counted. Groups related to VPB, VNB or VGND are ignored. The counted groups are summed per supply pin and the pins are then added, so a cell that has the same states both with and without `related_pg_pin : "VPWR"` is counted twice.

`cell_leakage_power` is used alone only when the cell has no counted `leakage_power` group. When conditional groups exist, it is added with the weight 1 minus the summed P(when) of the groups whose value is above zero. With a full set of states this weight is zero, but an uncovered state, or a state whose value is 0, is filled with `cell_leakage_power`. A `leakage_power` group without `when` is ignored when conditional groups exist.

These rules were read from `findLeakagePower` and `evalBddDuty` in OpenSTA `power/Power.cc` and confirmed on the installed 3.1.0 with the cases below.

## Precision

OpenSTA computes power in single precision, so its figure differs from a double-precision sum by up to about 1e-7 relative (4 nW is reported as 3.99999989e-09 W). The comparison must use a relative tolerance of 1e-6.

## Test cases

`run_cases.sh` runs every case against the state-weighted sums below, worked out from the duties, and also checks that bad inputs are refused. The cell `test_cell` is a NAND2 (pins A, B, Y) with leakage 1, 2, 4 and 8 nW in the states `!A&!B`, `!A&B`, `A&!B` and `A&B`, all related to VPWR, and `cell_leakage_power` of 3.75 nW. The netlist `test_top.v` places one instance `u0` in module `test_top`.

| Liberty | Duties | Expected (W) | Measured (W) |
| --- | --- | --- | --- |
| `test_cell.lib` | A 0.2, B 0.7 | 2.72e-9 | 2.72000000e-09 |
| `test_cell.lib` | A 0.9, B 0.4 | 5.18e-9 | 5.17999954e-09 |
| `test_cell.lib` | A 1, B 0 | 4.0e-9 | 3.99999989e-09 |
| `test_cell.lib` | A 0.2, B unlisted (0.5) | 2.4e-9 | 2.39999998e-09 |
| `test_cell_vpb.lib` | A 0.2, B 0.7 | 2.72e-9 | 2.72000000e-09 |
| `test_cell_partial.lib` | A 0.2, B 0.7 | 2.125e-9 | 2.12499995e-09 |

For A 0.2 and B 0.7 the state probabilities are 0.24, 0.56, 0.06 and 0.14, which gives 0.24 + 1.12 + 0.24 + 1.12 = 2.72 nW. `test_cell_vpb.lib` adds VPB (nwell) and VNB (pwell) pg pins and a second set of groups of 16, 32, 64 and 128 nW related to VPB, which would raise the result to 46.24 nW if they were counted. `test_cell_partial.lib` drops the `A&B` group, so its probability of 0.14 is filled with `cell_leakage_power`, giving 1.6 + 0.14 x 3.75 = 2.125 nW.
