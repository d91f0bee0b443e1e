* shade33_fill_1 : filler of 1 pitch, rails and ties only
.SUBCKT shade33_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
