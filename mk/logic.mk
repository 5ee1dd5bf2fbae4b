# The duty-cycle generator's own checks, included from the Makefile.
#   make logic   the self-checking Icarus bench and the reset test (failures, reset_unknowns)
#   make flow    the stock OpenROAD flow at 10 MHz, slow and fast corners, 5% derate, routed,
#                in build/flow (setup_slack_ns, hold_slack_ns, violations; a few minutes, one core)

.PHONY: logic flow

logic:
	PYTHON=$(PYTHON) bash benches/logic.sh

flow:
	PYTHON=$(PYTHON) bash flow/run.sh
