variable faults {short_x_y space_cut noguard}
