* en held high by the power controller's logic driver

VEN en_src 0 {vdd}
REN en_src en 1k
CEN en 0 0.5p
