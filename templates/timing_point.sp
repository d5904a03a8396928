* {{tag}} {{pin}} {{side}} slew {{slew}} load {{load}}
alter CLOAD c={{load}}
{{side_waveforms}}
alter @{{source}}[pwl] = {{rise_waveform}}
tran {{step}} {{rise_stop}}
{{rise_measures}}
destroy all
alter @{{source}}[pwl] = {{fall_waveform}}
tran {{step}} {{fall_stop}}
{{fall_measures}}
echo "{{tag}} {{pin}} {{side}} {{slew}} {{load}} {{values}}"
destroy all
