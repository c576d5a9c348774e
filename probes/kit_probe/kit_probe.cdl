* kit_probe: hand-written reference netlist for the kit's KLayout LVS
* (formats as the kit's CustomReader parses them; see agrelle/signoff/lvs.py)
.SUBCKT hbt_cell C B E GND
Q1 C B E GND npn13G2 le=900e-9 we=70.0n Nx=10
.ENDS hbt_cell

.SUBCKT kit_probe BIAS BASE COL EMIT GND RFOUT
X1 COL BASE EMIT GND hbt_cell
R1 BIAS BASE 553.4 $SUB=GND $[rppd] w=2e-6 l=4e-6 b=0 m=1
C1 RFOUT COL cap_cmim w=5e-6 l=5e-6 m=1
.ENDS kit_probe
