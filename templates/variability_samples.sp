* samples 1 to {{last}}, each seeded before its reset
alterparam MC_MM_SWITCH=1
foreach sample {{samples}}
{{conditions}}
end
