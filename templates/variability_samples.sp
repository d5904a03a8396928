* samples 1 to {{last}}, each seeded before every reset
alterparam MC_MM_SWITCH=1
foreach sample {{samples}}
{{conditions}}
end
