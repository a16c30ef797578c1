* operating-point guesses for the bias loops and the npn stacks, at their typical 37 C values
* The including deck sets guess_vdd to the supply of its first operating point.
* Guess every loop node, so that Newton converges from it directly or after seconds of gmin
* stepping. With guesses on some nodes only, the stepping ran for 2 to over 7 minutes on a
* few mismatch samples, after NaN in the npn thermal limiter or without. The limiter's drive
* and sink nodes sit near 0.1 V in dropout at 1.08 V and near 0.64 and 0.26 V where the
* limiter regulates, and a guess at the wrong level stalled the deck, so they take the level
* that the starting supply gives.
.include nodeset_bias.inc
.include nodeset_core.inc
