# Band shift with the MIM corner

The tuning done with a stand-in bank of ideal capacitors held every row at every corner. With the switched cap_cmim bank in place, band L at slow_hot fell to 6.4 dB with 5.7 dB of ripple, from `signoff sim` runs of the ac bench on the schematic.

## Cause

- The kit's MIM capacitance moves by ±10 % between the bcs and wcs corners, and the HBT junction capacitances move with it. The tank frequencies therefore move by about ±5 %, which the ideal stand-in capacitors did not show.
- A two-stage response whose flat part spans exactly the band ratio of 1.5 loses an edge at each extreme corner.
- At slow_hot the switch on resistance rises to about 18 ohm, which damps the upper peak of band L further.
- At tt band L also sat about 4 % low against 0.8 times band H, because the band-L values had been set against estimated device capacitances.

## Fix

- The bank was retuned about 3 % up in band H and 5 % up in band L, with the cross capacitors kept at Cc/2 for k_c = 1/3.
- T1 and T2 are staggered by their coil values (292 pH and 235 pH a side), which widens the flat part. At tt the ripple is now 1.3 dB in band H and 0.9 dB in band L.

## Attempts on the corner rows

Each figure below comes from `signoff sim` runs of the ac and compression benches on the schematic.

| Attempt | Change | slow_hot band L gain | worst ripple | fast_cold band H compression |
| --- | --- | --- | --- | --- |
| 1 | k_m -0.2, damping sized for band L, stand-in bank replaced by the switched bank | 6.4 dB | 5.7 dB (slow_hot) | not run |
| 2 | bank retuned up, T1 and T2 staggered to 292 pH and 235 pH | 8.8 dB | 4.0 dB (slow_hot, fast_cold) | 1.50 dB |
| 3 | both bands moved up a further 3 % by the coils (275 pH and 221 pH) | 10.0 dB | 6.5 dB (fast_cold) | 1.54 dB |

Attempt 3 trades slow_hot for fast_cold, which shows that the flat part is too narrow for the corner shift whichever way the bands are centred. The design keeps attempt 2.

## Outcome

The flat part never spanned the band and the corner shift together with this circuit. The revision in the note Revision for the corners took the levelling into stage 2 and reset the splits and the damping of both transformers over the four corners.
