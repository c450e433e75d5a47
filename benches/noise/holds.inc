* NODE HOLDS
* Each history node of the stage under test returns to a drive node through a current sense
* and 1 nF, which shorts it above a few MHz and leaves its DC level to the circuit. The
* senses read the node currents for .noise, and the drives set node voltages for .ac.
.subckt noise_hold ip qp in qn hip hqp hin hqn drive
vsenseip ip holdip 0
vsenseqp qp holdqp 0
vsensein in holdin 0
vsenseqn qn holdqn 0
choldip holdip drivep 1n
choldqp holdqp 0 1n
choldin holdin driven 1n
choldqn holdqn 0 1n
hcurrentip hip 0 vsenseip 1
hcurrentqp hqp 0 vsenseqp 1
hcurrentin hin 0 vsensein 1
hcurrentqn hqn 0 vsenseqn 1
edrivep drivep 0 drive 0 0.5
edriven driven 0 drive 0 -0.5
.ends noise_hold
