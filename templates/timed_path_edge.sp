* {{edge}} input edge
alter @VIN[pwl] = {{waveform}}
stop when {{settled_when}}
tran {{step}} {{stop}}
delete all
{{measures}}
echo "{{tag}} {{edge}} {{values}}"
destroy all
