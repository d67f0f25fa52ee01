* test case for tests/tl.test: a stand-in for a threshold cell whose network currents are set by resistors
* from the inputs, so that the rank of its minterms follows from the resistor values. Its ports are those of an
* instrumented tl3_111t2_1; it holds no transistor.
.subckt flint12t__tl3_111t2_1 A B C CLK Q VGND VNB VPB VPWR kl kr hold arm
vholdl inl VPWR 0
vholdr inr VPWR 0
vsense inr tail 0
rref tail VGND 10k
ra inl A {ra}
rb inl B {rb}
rc inl C {rc}
rq Q VGND 1k
.ends flint12t__tl3_111t2_1
