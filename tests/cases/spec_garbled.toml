[block
name = "pulsegen"
