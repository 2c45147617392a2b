# Preset levels moved with the ladder switches at ss

The ladder's header and footer switches were first sized at about 110 Ohm against a 3 kOhm ladder, with the end resistors shortened to match at tt. The switches do not scale with rscale, and at ss the PMOS header rose to about 166 Ohm, so the preset bench read 0.4242 V at code 11 against 0.4275 V, a 3.3 mV error and 1.6% of the span that the gain measurement relies on. Both switches were doubled (128 and 96 fins, about 55 Ohm). The worst level error at ss then fell to 1.4 mV.
