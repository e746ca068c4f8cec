* Copy current probe
* The copy current is read as the current into sum (pin 10 of xdut), which at
* DC is the current that R1 returns from fb, pin 11, into the copy stack and
* A2's input. A probe on a top-level pin survives extraction, where device
* names do not. With a probe in the deck, reset drops the saves of the
* control section, so a deck that includes this file lists its saves as
* .save cards.
.probe I(xdut:10)
