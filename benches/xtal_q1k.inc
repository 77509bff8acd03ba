* crystal at Q 1,000: same ESR, C0 and frequency as the production part
.subckt xtal_q1k a b
rm a m1 60
lm m1 m2 0.597m
cm m2 b 166f
.ends
