# Detailed routing time of the logic

The first routed run of the logic used 45% core utilisation and a placement density of 0.60. It took 28.5 minutes, 20.5 of them in the detailed router on three threads, while the machine carried about twice as many processes as it has cores. The router was down to two violations after its third pass and then spent a stubborn-tiles pass of 4.6 minutes and 3.6 GB on them. That run alone would nearly fill the 30 minutes that a bench may take.

The violations of the first passes sit in the dense rows, where the low-threshold cells leave few M2 tracks for pin access. We now place at 30% utilisation and a density of 0.50. The die grows from 31.9 µm to 38.2 µm a side, the router ends clean on its fourth pass with no stubborn-tiles pass, and the whole flow took 17.1 minutes (10.4 in the router) under the same load (flow bench, tt, routed layout). Cell area and slack barely moved: 383 µm² against 380 µm², and 0.868 ns setup and 0.019 ns hold slack against 0.874 ns and 0.018 ns.
