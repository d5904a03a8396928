* supply {{supply}} V
set supply = {{supply}}
alterparam supply={{supply}}
reset
{{options}}
foreach temperature {{temperatures}}
option temp=$temperature
{{states}}
end
