# Own LU.b and wide-line spacing check, and pictures of the drawn blocks and the macro
# KLAYOUT_PYTHON and the GDS rules come from layout.mk

RULE_BLOCKS := $(DRAWN) nantrode

.PHONY: rules pictures

# every block is checked before the target fails
rules: $(RULE_BLOCKS:%=build/gds/%.gds)
	@failed=0; \
	for block in $(RULE_BLOCKS); do \
		$(KLAYOUT_PYTHON) layout/rule_check.py build/gds/$$block.gds || failed=1; \
	done; \
	exit $$failed

pictures: $(RULE_BLOCKS:%=doc/%.png)

doc/%.png: build/gds/%.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $< $@
