"""Design code of the programmable reference: the ladder and the paper it follows."""
