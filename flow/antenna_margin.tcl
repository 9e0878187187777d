# diodes for nets within 10 % of the antenna ratio, so the routed layout needs no second pass
repair_antennas -iterations 5 -ratio_margin 10
check_placement -verbose
