* Nantrode model parameters: A2 alone in the narrow range, out against the copy current
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param high_gain_v={vdd} last_current=1.2235u
.include $ROOT/model/decks/a2_sweep.spice
.end
