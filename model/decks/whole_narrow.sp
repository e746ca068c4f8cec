* Nantrode model comparison: the whole circuit in the narrow range, 60.6 nA to 1.2235 uA
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/nantrode.spice
.include $ROOT/benches/cell.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sensor_sweep.spice
.param high_gain_v={vdd} last_rct=490.4k
.include $ROOT/model/decks/whole_sweep.spice
.end
