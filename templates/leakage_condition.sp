* supply {{supply}} V
set supply = {{supply}}
alterparam supply={{supply}}
foreach temperature {{temperatures}}
{{states}}
end
