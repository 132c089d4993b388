# Fractional channels settle low in the logic bench

Channel changes to 20.5, 23.5 and 29.27 settled 2400 to 6200 ppm below N f_ref,
while every integer channel settled within 5 ppm. The plant takes one modulus
a reference period. On a fractional channel the divider's edges straddle the
reference edge, so some periods hold two divider edges, which then get the
same modulus, and short moduli were repeated more often than long ones. The
bench now feeds the plant's divider from a queue of the logic's moduli, one
value a divider edge in mash11's order, two divider cycles behind the
modulator.
