# A sizes file cut off inside the ladder's segments
[ladder]
unit_width = 0.69
unit_length = 2.9
segments = [116, 13, 11, 10, 9, 8, 7,
