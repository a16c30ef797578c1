* operating-point guesses for the bias loops and the npn stacks, at their typical 37 C values
* The including deck sets guess_vdd to the supply of its first operating point.
* Only the sweep and noise decks start from these guesses. Newton from them meets NaN in the
* npn thermal limiter at most corners, and gmin stepping then stalled at some, so the decks
* at fixed conditions find their operating point by a 40 us transient from rest alone
* (optran 0 0 0 50n 40u 0). A sweep cannot, because after a transient operating point every
* later point of the sweep failed to converge, and neither can the noise analysis, which
* then read 15 % to twice the noise that it reads after Newton. The limiter's drive
* and sink nodes sit near 0.1 V in dropout at 1.08 V and near 0.64 and 0.26 V where the
* limiter regulates, and a guess at the wrong level stalled the deck, so they take the level
* that the starting supply gives.
.include nodeset_bias.inc
.include nodeset_core.inc
