* Nantrode model parameters: A2 alone in the wide range, out against the copy current
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param high_gain_v=0 last_current=4.895u
.include $ROOT/model/decks/a2_sweep.spice
.end
