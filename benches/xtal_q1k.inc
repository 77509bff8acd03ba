* crystal at Q 1,000: same ESR, C0 and frequency as the production part;
* i_start holds lm's current through the operating point and lets go at 1 ns
.subckt xtal_q1k a b i_start=0
rm a m1 60
lm m1 m2 0.597m
cm m2 b 166f
istart m2 m1 pwl 0 {i_start} 1n 0
.ends
