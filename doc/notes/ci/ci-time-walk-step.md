# CI over time with the walks at a 10 ps step limit

`.ci/run` on a clean clone of commit 9a28893 passed, but `make check` took 3519 s (58.7 minutes)
against the 45 minutes that the project allows itself. The bench runs cost 404.8 CPU minutes
against 296.2 in the CI run of commit c1fd644. Nearly all of the difference is the selector and
window walks, which now take a 10 ps step limit instead of 20 ps (note
`../selector/selector-walk-time-step.md`): a selector corner cost 31.6 to 34.6 CPU minutes against
17.1 to 21.7, a tt mismatch sample 16.3 to 17.4 against 8.0 to 8.8, and the window 10.2 and 13.9
against 5.0 and 8.3. The eight samples alone took 130.5 CPU minutes. Short decks outside CI had
put the cost at about 1.45 times at tt and slow and no more at fast; with eight runs sharing the
cores it came to about twice.

Running the two configurations side by side saved the two minutes of `signoff/interp.toml`, far
less than the walks added.

Not fixed yet. The walks need the tighter limit, since at 20 ps the steps read up to 2.5 ps off,
more than the rows' margins. A limit set per corner (12 ps held the steps within 0.3 ps at slow
and fast in the short decks, at less CPU than 10 ps at fast) and a cheaper sample walk are the next
things to try.
