# Ring Kvco is flat at both ends of the control range

The local Kvco of band 9 at tt, taken over 50 mV steps, is 0.33 of the 0.25 to 0.45 V chord between 0.20 and 0.25 V and 0.54 of it between 0.45 and 0.50 V, against the plan's 0.6 to 1.6. Inside 0.25 to 0.45 V it stays between 0.88 and 1.25. The low end is the tuning footer's subthreshold tail, as an nmos_lvt fin passes 0.26 uA at 0.20 V against 30.8 uA at 0.50 V. The high end is set by the fixed footer, which holds the virtual ground low and pushes the tuning footer into triode. Changing the share of the two footers moves one end against the other, and no sizing tried brought both above 0.6, so this stays open.
