* {{title}}
V1 a 0 {{supply
