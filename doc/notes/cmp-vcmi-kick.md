# Comparator: supply ripple kicked VCMI

## Symptom

With 50 mVpp of 3 MHz square ripple on VDD, the trip point moved by 180 to 210 uVpp over
12 ripple phases, against 140 uVpp allowed. Ripple on the first stage's loads alone gave almost
all of it, and a stiff VCMI source brought it down to 30 uVpp.

## Cause

The first stage's loads hang from VDD, so out1n and out1p carry the ripple as common mode, about
1.2 times its amplitude. Through the input pair's gate-drain capacitance each edge injected
charge into VCMI, which is a decoupled rppd tap with a high source impedance, while VO, driven by
the integrator, barely moved. The difference is a differential input error. A first cascode
whose gate came from a PMOS source in near-triode still let 40 % of the ripple through, because
that source's current followed VDD.

## Fix

Cascodes now sit between the input pair and the loads. Their gate comes from a replica that
follows the pair's tail node, is fed by a wide PMOS pair with room to stay saturated, and is held
by 2 pF of MIM. The worst trip spread is now 82 uVpp at the fast corner and 37 to 64 uVpp at the
typical and slow corners.

The stand-in for VCMI in the comparator bench is 20 kOhm of rppd with 5.4 pF. A tap with less
capacitance sees proportionally more kick, so the whole-circuit bench must confirm the spread.
