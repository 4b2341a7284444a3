# Receiver file with an unclosed string
[channel]
bandwidth_hz = 3.84e6
code_length = "128
