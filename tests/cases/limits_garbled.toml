# A limits file cut short: the table header is not closed

kind = "analog"
[[corner
name = "typical"
