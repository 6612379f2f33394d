"""Hand models of the kit: resistor and capacitor corners, mismatch and model bins."""
