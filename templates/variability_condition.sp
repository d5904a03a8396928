* supply {{supply}} V, {{run}} run
set supply = {{supply}}
alterparam supply={{supply}}
{{setup}}
foreach temperature {{temperatures}}
option temp=$temperature
{{states}}
end
