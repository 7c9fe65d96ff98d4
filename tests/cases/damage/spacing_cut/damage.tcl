# li1 stub 0.04 um from the OUT gate's contact pad: below li.3 (0.17 um).
box 1100i 230i 1126i 240i
paint locali
