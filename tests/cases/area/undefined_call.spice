* undefined_call.spice  an instance of a subcircuit that no cell file defines
.subckt undefined_call a b
xnone  a b  nowhere
.ends undefined_call
