* Bench test DUT (not the product; ideal L and C are allowed only here): ce_dut.cir with its input DC
* block CIN made 0.5 pF in place of 2 pF. Why: in ce_dut.cir the base's bias node settles through
* RB 2 kohm and CIN 2 pF, a 4 ns time constant (about 112 RF periods at 28 GHz); driven hard, its points
* are not settled within the power bench's cap of 160 periods and the bench fails them (tests/test_benches.py
* keeps that case as a test of the stop rule). With 0.5 pF the time constant is 1 ns (28 periods).
* One npn13G2 Nx=10 common emitter; ideal-L collector choke de-Q'd by 150 ohm; 0.5 pF in, 2 pF out;
* 10 ohm series base resistor; base biased through 2 kohm from an npn13G2 Nx=1 diode-connected mirror
* device on the IBIAS pin. Pins: RFIN RFOUT VCC IBIAS GND. Collector node: col (x1.col from a bench).
* selft: kit default (1) on both devices.
.subckt ce_dut_fastbias RFIN RFOUT VCC IBIAS GND
XQREF IBIAS IBIAS GND GND npn13G2 Nx=1
RB IBIAS base 2k
XQ1 col base GND GND npn13G2 Nx=10
CIN RFIN bx 0.5p
RSB bx base 10
LCH VCC col 2n
RCH VCC col 150
COUT col RFOUT 2p
.ends ce_dut_fastbias
