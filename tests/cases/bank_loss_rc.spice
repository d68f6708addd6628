* Stand-in for bank4: 100 fF between P and N, and a resistor whose conductance
* is (code + 1) x 50 uS, read from the bench's own bit parameters.
.subckt bank4 P N B0 B1 B2 B3 VMID VSS
rloss P N r={20k/(1 + bit0 + 2*bit1 + 4*bit2 + 8*bit3)}
cpn P N 100f
.ends
