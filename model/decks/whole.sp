* Nantrode model comparison: the whole circuit in the wide range over the transfer bench's sweep
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/nantrode.spice
.include $ROOT/benches/cell.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sensor_sweep.spice
.param high_gain_v=0 last_rct=122.6k
.include $ROOT/model/decks/whole_sweep.spice
.end
