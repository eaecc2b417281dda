# Drawn finger widths

# Finger widths in um that the layout generator draws and the tables are swept at
FINGER_WIDTHS_UM = (2.0, 5.0)
