## Leakage playback

Every when string of omber_sky130_fd_sc_hd__tt_150C_1v80.lib turned back into an input vector and simulated on the kit's netlist file as it is, with the plain tt section at 150 C. Bound: 5% or 1 pA at the supply.

| item | model (nW) | reference (nW) | error | allowed | result |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 !A1&!A2&!B1 | 0.26114 | 0.26114 | 0.00% | 0.0131 nW | pass |
| sky130_fd_sc_hd__a21oi_2 !A1&!A2&B1 | 0.56735 | 0.56735 | -0.00% | 0.0284 nW | pass |
| sky130_fd_sc_hd__a21oi_2 !A1&A2&!B1 | 0.46085 | 0.46085 | 0.00% | 0.023 nW | pass |
| sky130_fd_sc_hd__a21oi_2 !A1&A2&B1 | 0.56735 | 0.56735 | -0.00% | 0.0284 nW | pass |
| sky130_fd_sc_hd__a21oi_2 A1&!A2&!B1 | 0.41499 | 0.41499 | 0.00% | 0.0207 nW | pass |
| sky130_fd_sc_hd__a21oi_2 A1&!A2&B1 | 0.56735 | 0.56735 | -0.00% | 0.0284 nW | pass |
| sky130_fd_sc_hd__a21oi_2 A1&A2&!B1 | 0.87747 | 0.87747 | -0.00% | 0.0439 nW | pass |
| sky130_fd_sc_hd__a21oi_2 A1&A2&B1 | 0.16581 | 0.16581 | -0.00% | 0.00829 nW | pass |

All states pass.
## Single-device comparison

The reference takes state !A1&!A2&B1 of sky130_fd_sc_hd__a21oi_2 to leak through 2 parallel off sky130_fd_pr__pfet_01v8_hvt devices (w = 1 um, l = 0.15 um) with the full supply across each. One such device was run alone on the plain tt section at 150 C, and 2 times its power is the reference. The ratio must lie within 0.8 to 1.25.

| item | model (nW) | reference (nW) | error | allowed | result |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 !A1&!A2&B1 | 0.56735 | 0.56736 | -0.00% | 0.142 nW | pass |

Single device: 0.28368 nW.
## Single-device comparison, listed miss

The reference takes state A1&A2&!B1 of sky130_fd_sc_hd__a21oi_2 to leak through 4 parallel off sky130_fd_pr__pfet_01v8_hvt devices (w = 1 um, l = 0.15 um) with the full supply across each. One such device was run alone on the plain tt section at 150 C, and 4 times its power is the reference. The ratio must lie within 0.8 to 1.25.

| item | model (nW) | reference (nW) | error | allowed | result |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 A1&A2&!B1 | 0.87747 | 1.1347 | -22.67% | 0.284 nW | FAIL |

Single device: 0.28368 nW.

This case stands in signoff/pending as a listed miss with its reason, and it does not gate CI.
## OpenSTA leakage

OpenSTA's report_power on one instance of sky130_fd_sc_hd__a21oi_2 at input duties A1 0.2 A2 0.5 B1 0.7 (toggle density 0), against the sum over the Liberty's leakage_power groups of each state's probability times its value, computed apart. Bound: 0.1%.

| item | model (nW) | reference (nW) | error | allowed | result |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 at duties A1 0.2 A2 0.5 B1 0.7 | 0.49445 | 0.49445 | -0.00% | 0.000494 nW | pass |
