* {{tag}} {{pin}} {{side}} slew {{slew}} load {{load}}
alter CLOAD c={{load}}
{{side_waveforms}}
alter @{{source}}[pwl] = {{rise_waveform}}
{{rise_watch}}
tran {{step}} {{rise_stop}}
delete all
{{rise_measures}}
destroy all
alter @{{source}}[pwl] = {{fall_waveform}}
{{fall_watch}}
tran {{step}} {{fall_stop}}
delete all
{{fall_measures}}
echo "{{tag}} {{pin}} {{side}} {{slew}} {{load}} {{values}}"
destroy all
