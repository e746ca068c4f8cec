* Copy current probe
* The copy current is read as the current into fb (pin 10 of xdut), which at
* DC is the current that Rf returns into the copy stack. A probe on a
* top-level pin survives extraction, where device names do not. With a probe
* in the deck, reset drops the saves of the control section, so a deck that
* includes this file lists its saves as .save cards.
.probe I(xdut:10)
