* {{title}}
* Written by probes/kit_timing_ss/run from probes/kit_timing_ss/device.sp
.lib "{{library}}" {{section}}

* device under test, source and bulk grounded
X1 d g 0 0 sky130_fd_pr__{{device}} w={{width}} l={{length}}
VD d 0 {{vds}}
VG g 0 {{vgs}}

.control
set num_threads=1
set noaskquit
option temp={{temperature}}
op
echo "PROBE_DRAIN $&i(VD)"
quit
.endc
.end
