# TSPC divider output node floated at DC

The operating point of a deck holding tspcdiv2 and the three div23 cells failed with nan on every node, while the same deck with two div23 cells converged. With the clock low, the output stage of the TSPC flip-flop is cut off from both rails, so its output node d sat at about 0.42 V, set by leakage alone. The output inverter then sat in its transition region and the chain behind it had no consistent state, so the Newton iteration diverged.

We added a keeper on d (an inverter from out back to d, one fin at 40 nm length, about a quarter of the evaluating devices). With it the operating point converges with the clock low, and d also holds its level through long clock-low phases at 100 °C. The operating point still fails with the clock held high, where the precharged nodes a and b float, so decks should start the divider with its clock low or start from zero state.
