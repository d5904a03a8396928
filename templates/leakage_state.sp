{{alters}}
op
echo "OMBER_LEAK {{grid}} {{sample}} $temperature {{state}} $&i(VVPWR) $&i(VVPB) $&i(VVGND) $&i(VVNB) {{outputs}}"
destroy all
