# Mirrored pump sources did not match over vctrl

Plain up and down sources mirrored from vbn differed by 9% at vctrl 0.2 V and 18% at 0.5 V at tt, and by 33% at 0.5 V at ss, where the up source has 0.165 V across it. Stacked and wider sources still left 5 to 11%, because the output conductances of the two sources move the currents in opposite directions over vctrl. The pump now has a one-fifth replica of both paths and an amplifier that holds the replica's middle node at vctrl by moving the up source's gate, so the up current follows the down current at every vctrl. In the first version the amplifier's output sat 40 mV below its tail node at ss and vctrl 0.2 V, so one input device was in triode and the replica settled 33 mV off vctrl, a 5% mismatch; the up source was made smaller so that its gate voltage sits near the amplifier's mirror voltage, and the mismatch is 0.4% there (fllpump bench; the largest mismatch left is 3.6%, at ss and 0.5 V).
