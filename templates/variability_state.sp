{{setup}}
op
echo "OMBER_LEAK {{grid}} {{sample}} $supply $temperature {{state}} $&i(VVPWR) $&i(VVPB) $&i(VVGND) $&i(VVNB) {{values}}"
destroy all
