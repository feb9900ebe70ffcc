# Sign-off lock failed on the drawn cells' limits

The specification's limits came to hold a second file, the limits of the drawn interpolator and
fine mux, and the project had copied only the PLL's limits into `signoff/`. The lock check of
`signoff run` compares every locked file with the project's copy, so the landed CI failed it
("1 of 2 locked files are missing or changed") although no bench had moved. The second file is now
copied unchanged into `signoff/`, and `signoff lock` passes. No configuration includes it yet, since
the drawn cells are not built.
