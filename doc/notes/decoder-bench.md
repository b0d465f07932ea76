# Decoder bench run time and checks

The first decoder bench (1.5 ns a pair, WLE falling before the next address,
44 devices a row) ran about 10 minutes at tt with reltol=1e-4. The time goes
into device evaluation at every step, so the bench now applies each new pair
as WLE falls (1.2 ns a pair), the rows use transmission-gate compares (33
devices a row), and the deck sets reltol=1e-3. A run now takes 3 to 4.5
minutes of CPU, depending on the load of the machine. Over the first 33 pairs
this moved WLE to WL by 1.1% and the decode time by 1.6% against
reltol=1e-4.

The relaxed tolerance takes only three or four steps across a word-line edge,
which drew the 10 to 90% rise at 69 ps instead of 52 ps. The rise is therefore
measured on pairs 1 and 2 in a second, short run at reltol=1e-4 with a 5 ps
step limit.

The first ss run counted 255 errors, one in every pair after the first. The
word line of the previous pair had not fallen below 20% of VDDP 0.5 ns into
the next pair (it crossed 0.6 V at 0.48 ns), because WLE to WL falling is
0.32 ns at ss behind a bench buffer of about 0.15 ns. A line still high as a
pair begins is now given 0.6 ns to fall, and ss gives 0 errors.

## Static sweep, tried and dropped

A static proof of the 256 pairs was tried to cut the bench's CPU time, and
each form was slower than the transient. One operating point a pair, with
the inputs set by `alter`, took about 1 s each, because ngspice fell back
to gmin stepping at nearly every pair (rshunt=1e12 did not help). A nested
DC sweep of two sources decoded into bits took 380 s at tt for the same
reason, and a DC sweep with the bits ramped between pairs took 395 s. A
transient with WLE held high and 0.8 ns pairs took 152 s at ss and counted
398 errors, because the decode from an address edge to the word line takes
about 0.75 ns at ss behind the bench buffers, so the pairs would need the
1.2 ns of the present bench again. A transient that applied the pairs in
Gray code, one input bit changing a pair, with WLE held high and 1.0 ns
pairs, took 166 s at ss, so it saved no time either. It also counted 259
errors, whose cause was not traced (pairs too short at ss, or a fault in the
bench's own Gray-code bookkeeping). The bench was therefore kept as it is.
