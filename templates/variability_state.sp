{{inputs}}op
echo "{{tag}} {{grid}} {{sample}} $supply $temperature {{state}} $&i(VVPWR) $&i(VVPB) $&i(VVGND) $&i(VVNB) {{values}}"
destroy all
