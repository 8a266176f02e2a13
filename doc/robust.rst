=======================================
sokbias on stimuli that no row uses
=======================================

The sign-off rows drive the row with one light level (100 nA), 10 ns
light edges and a sweep of one pixel per microsecond. ``make robust`` runs
the direction and mismatch benches at tt, reference and master extracted,
on 20 other stimuli of the project's own:

- the direction bench at 30 nA, 50 nA, 300 nA and 1 uA of light (8 runs);
- the direction bench with 3 ns and 30 ns light edges (4 runs);
- the direction bench with the edge moving one pixel per 0.5 us and per
  2 us (4 runs);
- the mismatch bench, no mismatch, at 50 nA and 300 nA of light (4 runs);

each at DSET 0 and 3. Every group runs at the sign-off's 20 ns maximum
step; a group in which any run stopped runs again through the stand-in
configuration at 5 ns (the reference step of doc/standin.rst), so that
every run has a figure at one of the two. A run that stops at both steps
is a failed check and stays in the table below.

    make robust

RESULTS
