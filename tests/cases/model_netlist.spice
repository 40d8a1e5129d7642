* The cells of bench model (a small stand-in for $SIGNOFF_NETLIST)
* ilogate_preamp, extracted by the project
* ilogate_preamp
.subckt ilogate_preamp in_p in_n vrefin pre_p pre_n vcasc ibp avdd vss
r1 in_p vrefin 50
.ends
* ilogate_integrator
.subckt ilogate_integrator in_p in_n out_p out_n fo_p fo_n vcm int int_b rst rst_b ibi avdd vss
r1 in_p out_p 1k
.ends
