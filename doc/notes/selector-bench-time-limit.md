# Selector bench stopped at the sign-off time limit

The selector bench's limit in the configuration was 30 minutes. With the ring, the loop and the
selector's corner and sample runs sharing eight cores, one sweep took about 50 minutes of wall time,
so `signoff` stopped every selector run and the rows had no figures. The limit is now 100 minutes
(110 for the loop bench), and the eight mismatch samples stop at once with an error, because eight
more sweeps of about 45 CPU minutes each do not fit the time that CI has.
