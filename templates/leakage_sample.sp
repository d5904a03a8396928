* sample {{sample}}
{{mismatch}}
reset
option gmin=1e-15 abstol=1e-20 reltol=1e-6
foreach temperature {{temperatures}}
option temp=$temperature
{{states}}
end
