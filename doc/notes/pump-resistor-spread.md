# Pump gain over the resistor spread

The pump's tail current comes from the bias block as a voltage across a copy of the filter resistor, so that Gm times R holds when every resistor moves by 20%. The first pump had an nMOS pair of 64 fins over an nMOS tail. In the fine and rscale runs of the pump bench at tt, the pulse area per unit timing error moved by -10.5% at rscale 0.8 and +7.2% at rscale 1.2, against about -2% and +1.5% from the bias current alone.

The held taps sit near 0.29 V (the crossing of the tap buffers), not at mid-rail. With an nMOS pair the common source then sat near 0.08 V and the tail was in triode, so the tail current followed the input level and not the V/R reference. The pair was also in moderate inversion, where Gm grows more slowly than the current.

We turned the pair over. A pMOS pair of 128 fins a side over a pMOS tail leaves about 0.2 V across the tail at tt, and at 0.14 to 0.16 uA a fin the pair is in weak inversion, so Gm follows the tail current closely. The ivr current is turned around once by an nMOS mirror into the pMOS reference. A deck with the pump, filter and bias alone and a driven window then gave -5.5% and +4.2% of area per held volt at rscale 0.8 and 1.2. The remainder is the bias current itself (ivr moves by +23% and -15.5% rather than +25% and -16.7%) and the pair's last departure from weak inversion.
