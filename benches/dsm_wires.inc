* Estimated wiring between the blocks of xdut, for decks that hold dsm as a level around the
* extracted leaves; the assembly's own extraction replaces it.
xw1 xdut.vbn 0 cparasitic c=20f
xw2 xdut.vbp 0 cparasitic c=20f
xw3 xdut.vocm 0 cparasitic c=15f
xw4 xdut.vsense 0 cparasitic c=5f
xw5 xdut.y1p 0 cparasitic c=5f
xw6 xdut.y1n 0 cparasitic c=5f
xw7 xdut.y2p 0 cparasitic c=5f
xw8 xdut.y2n 0 cparasitic c=5f
xw9 q 0 cparasitic c=3f
xw10 xdut.cal_a 0 cparasitic c=5f
xw11 xdut.cal_b 0 cparasitic c=5f
