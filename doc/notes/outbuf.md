# outbuf

Each ring output is AC coupled through a 50 fF MIM capacitor onto a small inverter, whose gate is returned through about 100 kohm of xhigh_po poly to the trip voltage of a replica inverter. The input stage therefore switches at its own trip point whatever the ring's common mode. The two single-ended paths are tied by weak cross-coupled inverters after the second stage, so their crossings are averaged, and a NAND with en and a final inverter drive the load. The input stages and the replica have footers on en, and en = 0 parks out low with only leakage left.

## Failures

- At ss, 1.6 GHz, with 0.2 V peak to peak on each input, the duty cycle was 41.9% and out reached only 1.63 V. The minimum-size input inverter was too slow at that swing. We doubled the input stage (0.84/1.68) and strengthened the second-stage and driver PMOS (2.5 and 7 um), which gave 52.2%.
- With a rail-to-rail trapezoid at ss, 1.6 GHz, the duty cycle is 55 to 59% and moves from cycle to cycle. This is not fixed yet. The coupled gate swings below ground, so we expect clipping to shift the DC level. A smaller coupling capacitor, which attenuates large inputs more, is the next thing to try.
