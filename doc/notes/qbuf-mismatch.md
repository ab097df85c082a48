# Quadrature error from the qbuf's first nMOS

## What we saw

The quad bench (schematic, 30 seeds of 25 mV/sqrt(fins), at the band and code that give 5.0 GHz) gave these phase spacing errors over the 120 spacings of each corner.

| Corner | Worst | rms | Share of the first nMOS (fit) |
|---|---|---|---|
| tt | 2.18 degrees | 0.78 degree | 0.72 degree |
| ss | 2.59 degrees | 0.88 degree | 0.86 degree |
| ff | 2.13 degrees | 0.73 degree | 0.64 degree |

The worst meets the specification's 3 degrees at every corner, but the rms is over the 0.7 degree budgeted for stage and buffer mismatch (Architecture, Budgets, from Design review, DR12), and the 1.5 degree stretch row would need about 0.45 degree rms.

## Cause

We fitted the 120 spacings of each run against the seeds' own offsets on the four devices of each quadrature pin's qbuf, one sensitivity a device shared by the four pins.

The table gives the tt fit. ss and ff give -0.085 and -0.063 degree per mV on the first nMOS and the same order for the others.

| qbuf device | Fins | Offset sigma | Pin delay per mV | Spacing rms it gives |
|---|---|---|---|---|
| first nMOS (N1n) | 12 | 7.2 mV | -0.070 degree | 0.72 degree |
| first pMOS (N1p) | 11 | 7.5 mV | +0.017 degree | 0.19 degree |
| second nMOS (N2n) | 8 | 8.8 mV | -0.001 degree | 0.01 degree |
| second pMOS (N2p) | 12 | 7.2 mV | -0.012 degree | 0.12 degree |

At tt the fit explains 0.71 degree rms of the 0.78, and the ring, the tail sources and the auxiliary buffers leave 0.33 degree (0.27 at ss, 0.35 at ff). The first nMOS sets the falling edge of the first inverter's output, which gives the pin's rising edge. Its offset moves the trip point against the ring's edge, and the self-bias takes back only part of it, because the input settles where the output's mean equals its own and not at the trip point.

## Fix

Not done yet. A larger first inverter also loads every ring node, so the change belongs with the ring's next revision. An estimate from the fitted sensitivity, assumed unchanged, says that four times the fins on the first nMOS would bring its share at ss to about 0.43 degree and the total near 0.55 degree. auxbuf carries the same first inverter so that every ring node sees the same load, so both buffers must change together, and the duty and range must then be read again in the vco bench.
