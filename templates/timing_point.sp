* {{tag}} {{pin}} {{side}} slew {{slew}} load {{load}}
alter CLOAD c={{load}}
{{waveforms}}
tran {{step}} {{stop}}
{{measures}}
echo "{{tag}} {{pin}} {{side}} {{slew}} {{load}} {{values}}"
destroy all
