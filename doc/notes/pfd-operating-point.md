# Operating point of the PFD decks at ff

With the hold in place, the first search deck of the pfd bench at ff (0 C, 0.735 V) failed its operating point. Dynamic gmin stepping, true gmin stepping and source stepping all failed, with singular-matrix warnings on the dn driver, and the retry at 2 ps failed the same way. The first circuit failed identically in the new decks, so the hold did not cause it. The convergence hung on the node set alone: the first decks converged at ff only after dynamic gmin stepping, and node sets added for the flag latches (the state that they are in) broke the search deck, while a node set on the flags alone let it converge by source stepping but still broke the flag deck.

A start from zero state (`uic`) with the supply ramped over 100 ps passed at every corner, but it took 5.2 Newton iterations a point against 2.4 and ran the tt search deck in 176 s against 82 s. We now keep the operating point but find it at zero supply, and ramp the supply over 100 ps in the transient. The tt search deck then runs in 84 s at 2.3 iterations a point, and the operating point converges at tt, ss and ff after dynamic gmin stepping. Clear or hold is high from the start, so the flags power up clear, and the first reference cycle at 1 ns (5 ns in the hold deck) settles whatever state the kit flops power up in, before any cycle that the bench measures.
