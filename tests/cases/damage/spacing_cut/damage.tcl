# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# A li1 stub 0.13 um long and 0.05 um wide off the li1 strip to the right of the output
# inverter's gate contact pad (node NB), ending 0.04 um from that pad: below li.3 (0.17 um
# spacing); at 0.05 um wide it is also below li.1 (0.17 um width), and in Magic below its
# core-area rules li.c1 and li.c2.
box 1100i 230i 1126i 240i
paint locali
