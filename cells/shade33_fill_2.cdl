* shade33_fill_2 : filler of 2 pitches, rails and ties only
.SUBCKT shade33_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
