* OUTPUT LOADS
cloadip sip 0 100f
cloadqp sqp 0 100f
cloadin sin 0 100f
cloadqn sqn 0 100f
