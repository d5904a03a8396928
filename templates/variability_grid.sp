* grid point {{grid}}: dpoly {{dpoly}} nm, dactive {{dactive}} nm
{{samples}}
