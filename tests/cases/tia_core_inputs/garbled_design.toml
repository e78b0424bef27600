# A design file whose sizes lack the feedback resistor.
note = "case"
[sizes]
vb = 0.26
