* Pin-order test DUT (not the product; ideal L and C are allowed only here).
* The circuit of ce_dut.cir, device for device and value for value, with other pin names in
* another order on its subcircuit line: VSS IREF OUT IN VDD. Bench pin map for it:
*   rf_in: IN, rf_out: OUT, vcc: VDD, ibias: IREF, gnd: VSS.
* The benches must write X1's nodes in this line's order (tests/test_benches.py also swaps two
* ports of this line in a copy and checks that the decks follow and the figures stay the same).
* Collector node: col (x1.col from a bench). selft: kit default (1) on both devices.
.subckt ce_pins VSS IREF OUT IN VDD
XQREF IREF IREF VSS VSS npn13G2 Nx=1
RB IREF base 2k
XQ1 col base VSS VSS npn13G2 Nx=10
CIN IN bx 2p
RSB bx base 10
LCH VDD col 2n
RCH VDD col 150
COUT col OUT 2p
.ends ce_pins
