*------------------------------------------------------------------------------
* drive.sp
* Supplies, references and Norton inputs of every bench
*------------------------------------------------------------------------------
* The input current in microamps is the voltage of node id, which each bench
* sets.

* supplies and references
Vdd     vdd    0      {vdd}
Vmid    vmids  0      {vmid}
Rmid    vmids  vmid   50
Iref    iref   0      40u

* Norton inputs returned to vmid
Gip     vmids  inp    id  0  0.5u
Rsp     inp    vmids  10k
Csp     inp    vmids  0.2p
Gin     inn    vmids  id  0  0.5u
Rsn     inn    vmids  10k
Csn     inn    vmids  0.2p
