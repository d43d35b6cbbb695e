* run at slow_cold, 3.0 V, -40 C
.option seed=1 klu rshunt=1e11 gmin=1e-10 gminfactor=2
.temp -40
