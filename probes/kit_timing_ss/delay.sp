* {{title}}
* Written by probes/kit_timing_ss/run from probes/kit_timing_ss/delay.sp
.lib "{{library}}" {{section}}
.include "{{netlist}}"

* cell under test
X1 A1 A2 B1 VGND VNB VPB VPWR Y {{cell}}
CLOAD Y 0 {{load}}

* supplies
VVPWR VPWR 0 {{vdd}}
VVPB VPB 0 {{vdd}}
VVGND VGND 0 0
VVNB VNB 0 0

* A2 high and B1 low sensitise A1 to Y
VA2 A2 0 {{vdd}}
VB1 B1 0 0
VA1 A1 0 PWL({{rising_input}})

.control
set num_threads=1
set noaskquit
option temp={{temperature}}
option gmin=1e-15 reltol=1e-4

* A1 rises, Y falls
tran {{step}} {{stop}}
meas tran delay trig v(A1) val={{input_rise_level}} rise=1 targ v(Y) val={{output_fall_level}} fall=1
let settled = v(Y)[length(v(Y)) - 1]
echo "PROBE_DELAY fall $&delay $&settled"
destroy all

* A1 falls, Y rises
alter @VA1[pwl] = [ {{falling_input}} ]
tran {{step}} {{stop}}
meas tran delay trig v(A1) val={{input_fall_level}} fall=1 targ v(Y) val={{output_rise_level}} rise=1
let settled = v(Y)[length(v(Y)) - 1]
echo "PROBE_DELAY rise $&delay $&settled"
quit
.endc
.end
