* Known macro for the model bench
* Each lane draws (I0 (1 + KV (VDD - 1.2)) + (v - 0.6) / R) tanh(v / VK) / tanh(0.6 / VK) with EN high,
* and its own leakage with EN low, with R = 20 MOhm, VK = 60 mV, KV = 5 %/V and I0 of 90, 100, 110
* and 120 uA in lane order.

.param rlane=20e6 vknee=0.06 kvdd=0.05

.subckt jolmir_ref VDD VSS EN ENB ENR PB NB IM IP
BENB ENB VSS V = V(EN,VSS) < V(VDD,VSS) / 2 ? V(VDD,VSS) : 0
RENB ENB VSS 1meg
RPB PB VSS 1meg
RNB NB VSS 1meg
RIM IM VSS 1meg
RENR ENR VSS 1meg
RIP IP VSS 1meg
.ends jolmir_ref

.subckt jolmir_startup VDD VSS ENB PB NB
RS VDD VSS 1meg
.ends jolmir_startup

.subckt jolmir_bank VDD VSS ENR NB IP SRC1 SRC2 SRC3 SRC4
RS1 SRC1 VSS 1meg
RS2 SRC2 VSS 1meg
RS3 SRC3 VSS 1meg
RS4 SRC4 VSS 1meg
.ends jolmir_bank

.subckt jolmir_array VDD VSS ENB PB IM OUT1 OUT2 OUT3 OUT4
B1 OUT1 VSS I = V(ENB,VSS) < V(VDD,VSS) / 2 ? (90u * (1 + kvdd * (V(VDD,VSS) - 1.2)) + (V(OUT1,VSS) - 0.6) / rlane) * tanh(V(OUT1,VSS) / vknee) / tanh(0.6 / vknee) : 10n
B2 OUT2 VSS I = V(ENB,VSS) < V(VDD,VSS) / 2 ? (100u * (1 + kvdd * (V(VDD,VSS) - 1.2)) + (V(OUT2,VSS) - 0.6) / rlane) * tanh(V(OUT2,VSS) / vknee) / tanh(0.6 / vknee) : 20n
B3 OUT3 VSS I = V(ENB,VSS) < V(VDD,VSS) / 2 ? (110u * (1 + kvdd * (V(VDD,VSS) - 1.2)) + (V(OUT3,VSS) - 0.6) / rlane) * tanh(V(OUT3,VSS) / vknee) / tanh(0.6 / vknee) : 30n
B4 OUT4 VSS I = V(ENB,VSS) < V(VDD,VSS) / 2 ? (120u * (1 + kvdd * (V(VDD,VSS) - 1.2)) + (V(OUT4,VSS) - 0.6) / rlane) * tanh(V(OUT4,VSS) / vknee) / tanh(0.6 / vknee) : 40n
.ends jolmir_array
