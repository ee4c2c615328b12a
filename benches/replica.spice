* copy of the V-to-I resistor, read at the corner to set vin for a named current
vreplica replica 0 0.5
xreplica replica 0 0 sky130_fd_pr__res_high_po W=1.41 L=107.34
