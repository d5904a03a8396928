* {{title}}
V1 a 0 {{supply}}
V2 b 0 {{temperature}}
