*------------------------------------------------------------------------------
* spad.inc  SPAD bench model with photon trigger and latch
*------------------------------------------------------------------------------

* The avalanche state sits on node state (0 off, 1 on) behind a 10 ps RC, so
* the trigger, arming and latching terms see last step's state and ngspice
* gets no algebraic loop. tanh steps keep every term smooth.

.subckt spad CATHODE ANODE TRIG vbd=15.5 rs=1k cj=50f ilatch=100u varm=0.2

*--- junction -----------------------------------------------------------------
Cj       CATHODE  ANODE   {cj}

*--- avalanche state ----------------------------------------------------------
Bset     target   0       V = 0.5*(1+tanh((V(TRIG)-0.5)/0.05))
+                           * 0.5*(1+tanh((V(CATHODE,ANODE)-{vbd}-{varm})/0.02))
Bhold    latch    0       V = 0.5*(1+tanh((V(state)-0.5)/0.05))
+                           * 0.5*(1+tanh((V(CATHODE,ANODE)-{vbd}-{rs*ilatch})/{0.1*rs*ilatch}))
Bstate   drive    0       V = V(target) + V(latch) - V(target)*V(latch)
Rstate   drive    state   1k
Cstate   state    0       10f

*--- avalanche current --------------------------------------------------------
* Drop the first 0.1% of state to zero, because the tanh tails would leave
* a few pA flowing in the off state.
Bav      CATHODE  ANODE   I = max(V(state)-1m, 0) / (1-1m) * max(V(CATHODE,ANODE)-{vbd}, 0) / {rs}

.ends spad
