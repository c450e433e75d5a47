* NEXT GM-CELLS AS THE LOAD
xgmi3 sip sin nip nin gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmcell
xgmq3 sqp sqn nqp nqn gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmcell
choldnip nip 0 1n
choldnqp nqp 0 1n
choldnin nin 0 1n
choldnqn nqn 0 1n
