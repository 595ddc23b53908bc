# SWITCH AGAINST AN IDEAL SWITCH
# A one-off record outside the test target. It runs the loop-gain bench at ss_cold and ff_hot
# with the high-band coupling switch as built and again with its channel replaced by 1 mohm.

.PHONY: ideal-switch
ideal-switch: netlists
	$(PYTHON) scripts/ideal_switch.py --corners ss_cold ff_hot
