# ==============================================================================
# Makefile            channel netlist and loss plot
# ==============================================================================

# Paths start at the repository root, because the top Makefile includes this.

channel/channel.spice: channel/ladder.py channel/sparams.py
	python3 channel/ladder.py

doc/plots/channel_loss.png: channel/channel.spice
	python3 channel/ladder.py --plot
