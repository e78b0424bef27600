* Ideal capacitors for the hand calculation: a sees 10 fF to b and 5 fF to ground, b sees 10 fF
.subckt two_caps a b
+ vss
C1 a b 10f
C2 a 0 5f
.ends two_caps
.end
