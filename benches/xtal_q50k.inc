* production crystal, Q 50,000; istart holds lm's current through the
* operating point and lets go at 1 ns, so the crystal starts at amplitude
.param i_start=130u
rm xg m1 60
lm m1 m2 29.8m
cm m2 0 3.32f
istart m2 m1 pwl 0 {i_start} 1n 0
