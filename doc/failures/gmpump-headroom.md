# gmpump lost gm at ss with a low input common mode

The input pair's drains sit on NMOS diode loads, which first had 4 fins and then stacked pairs of 8. With sp and sn at 0.12 V at ss (the sampler holds near 0.14 V there), the input devices had too little drain-source voltage, and the gmpump bench gave 17.6 uS at vctrl 0.35 V against 19.7 uS at 0.16 V. The loads and the mirrors that copy them are now stacked pairs of 16 fins, which lowers the diode voltage by about 30 mV, and the same run gave 19.9 uS. Stacking the mirrors had halved the output offset charge at vctrl 0.2 V at tt, from 191 aC to 107 aC.
