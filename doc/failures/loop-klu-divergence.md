# The KLU solver diverged in the ff_cold lock run

With `.options klu`, which made the loop runs about 18 % faster, the ff_cold lock run stopped 194 ns after preset release. A Newton iteration threw the varactor's internal voltage to about 6e7 V, the model's log(cosh()) term overflowed, and ngspice cut the time step until it gave up. The same deck with the default sparse solver ran through that point cleanly.

The loop decks use the default solver again. The tt and ss_hot runs with KLU had locked, so the cost is only the run time.
