# Sequencer testbench and place and route

.PHONY: sequencer-bench sequencer-flow

sequencer-bench:
	bash tests/logic/run.sh

sequencer-flow:
	bash flow/sequencer.sh
