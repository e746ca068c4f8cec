# gm/ID tables and device sizing

# The tables are always built for the IHP kit, whatever PDK the shell exports.
SIZING_KIT := ihp-sg13g2
LUT_DIR := build/lut
LUT_STAMP := $(LUT_DIR)/stamp
SIZED_NETLISTS := netlist/sense_mirror.spice netlist/control_amp.spice netlist/bias.spice netlist/tia_amp.spice netlist/adc_comparator.spice

lut: $(LUT_STAMP)

$(LUT_STAMP): sizing/lut.tcl sizing/lut_lib.tcl
	tclsh sizing/lut.tcl --kit $(SIZING_KIT) --out $(LUT_DIR)

size: lut
	tclsh sizing/size.tcl --kit $(SIZING_KIT) --lut $(LUT_DIR) $(addprefix --netlist ,$(SIZED_NETLISTS)) sizing/choices.tcl
	tclsh sizing/drive_check.tcl --kit $(SIZING_KIT) --lut $(LUT_DIR)
