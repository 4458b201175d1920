# The macro's LEF read by the stock flow's OpenROAD beside the platform's technology LEF, as an SoC's
# flow reads it; `make macro` fails on any warning or error it prints.
read_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
read_lef build/lef/pyrac.lef
exit
