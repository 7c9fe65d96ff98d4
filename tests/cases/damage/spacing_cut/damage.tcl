# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# li1 stub 0.04 um from the OUT gate's contact pad: below li.3 (0.17 um).
box 1100i 230i 1126i 240i
paint locali
