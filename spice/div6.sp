* Static divide-by-6 feedback divider, divide-by-2 tap on CNT

.subckt div6 VDD VSS IN CNT FB HOLD

* Every latch is a pass gate into an inverter with a weak long-channel keeper
* that the pass gate overwrites, which saves the clocked feedback devices.

* input crossing from VDDQ
XMinn inb IN VSS VSS sg13_lv_nmos w=0.44u l=0.13u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u $ with XMinp and the two pass halves on IN, the gate area of one inv_1
XMinp inb IN VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 as=0.2788p ad=0.2788p ps=2.32u pd=2.32u $ short channel kept, leakage at VDD-VDDQ of 0.3 V is 0.15 uA at fast
Cwinb inb VSS 1f $ wire estimate

* divide-by-2 master, open while IN is low
* IN only reaches VDDQ, so XMtmp is never quite off with IN high. Its leakage
* is nA against the keeper's uA, and driving it from IN saves a clock inverter.
XMtmn CNT inb t_master VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ writes over a keeper at every corner
XMtmp CNT IN t_master VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ writes over a keeper at every corner
XMtin t_master_out t_master VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ light load, one pass gate and a keeper
XMtip t_master_out t_master VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 1.5 times the NMOS for equal edges
XMtkn t_master t_master_out VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, see the divide-by-3 master A
XMtkp t_master t_master_out VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, PMOS is weaker per square

* divide-by-2 slave, open while IN is high
XMtsn t_master_out IN t_slave VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ writes over a keeper at every corner, gate on VDDQ swing
XMtsp t_master_out inb t_slave VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ writes over a keeper at every corner
XMsin cntb t_slave VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ drives the CNT inverter and four pass halves
XMsip cntb t_slave VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ 1.5 times the NMOS for equal edges
XMskn t_slave cntb VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
XMskp t_slave cntb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
Cwcntb cntb VSS 1f $ wire estimate

* count clock, third inversion of the toggle loop
XMcn CNT cntb VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ 5 fF of counter clock, four pass halves and the loop
XMcp CNT cntb VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u $ 1.5 times the NMOS for equal edges

* divide-by-3 next state, A = NOR(A, B)
XMnan next_a qa VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ loads one pass gate only
XMnbn next_a FB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ loads one pass gate only
XMnap next_pull qa VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ series pair, wide to write a one over the master A keeper
XMnbp next_a FB next_pull VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ series pair, wide to write a one over the master A keeper

* divide-by-3 flop A, master open while CNT is low
* Keepers at 0.4 um stalled this master at 0.45 V against the NOR, hence 1.0 um.
XMamn next_a cntb a_master VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ writes over a keeper at every corner
XMamp next_a CNT a_master VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ writes over a keeper at every corner
XMain a_master_out a_master VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ light load, one pass gate and a keeper
XMaip a_master_out a_master VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 1.5 times the NMOS for equal edges
XMakn a_master a_master_out VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
XMakp a_master a_master_out VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, PMOS is weaker per square

* divide-by-3 flop A, slave
XMasn a_master_out CNT a_slave VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ writes over a keeper at every corner
XMasp a_master_out cntb a_slave VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ writes over a keeper at every corner
XMaon qa a_slave VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the NOR and the keeper
XMaop qa a_slave VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 1.5 times the NMOS for equal edges
XMaqn a_slave qa VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
XMaqp a_slave qa VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper

* release retimed on CNT's falling edge
* HOLD falls at any phase of CNT. The latch passes it only while CNT and t_master (CNT a
* quarter period later) are both high, so holdb moves only in the last quarter of CNT's
* high phase, well clear of the CNT rising edges that flop B takes. FB's first edge then
* comes on the third CNT rising edge after the first CNT falling edge that follows HOLD's
* fall, within half a CNT period of the next REF edge. The latch's six devices put div6
* at 56, over its budget of 50, until the fractional divider replaces it.
XMlwn HOLD t_master hold_mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, writes over a keeper at every corner
XMlcn hold_mid CNT hold_latch VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ shuts on CNT's falling edge
XMlwp HOLD t_master_out hold_mid_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, passes HOLD's high in full
XMlcp hold_mid_p cntb hold_latch VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ shuts on CNT's falling edge
XMhn holdb hold_latch VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one gate pair and a keeper of load
XMhp holdb hold_latch VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 1.5 times the NMOS for equal edges
XMhkn hold_latch holdb VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
XMhkp hold_latch holdb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper

* restart on HOLD
* Flop B takes NAND(a_slave, holdb), which is qa while HOLD is low. With HOLD high
* it loads a one and the NOR then clears A, so the count waits in A=0 B=1 while CNT
* runs on for the band search. After the release the count goes 00, 10, 01, and FB
* rises on the third CNT rising edge.
XMrna b_data a_slave restart_foot VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=2.08u pd=2.08u $ series pair at twice the width, as strong as the inverter it replaces
XMrnh restart_foot holdb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=2.08u pd=2.08u $ series pair at twice the width
XMrpa b_data a_slave VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ writes a one over the master B keeper, as qa did
XMrph b_data holdb VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ forces the one while the retimed HOLD is high

* divide-by-3 flop B, master open while CNT is low
XMbmn b_data cntb b_master VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ writes over a keeper at every corner
XMbmp b_data CNT b_master VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ writes over a keeper at every corner
XMbin b_master_out b_master VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ light load, one pass gate and a keeper
XMbip b_master_out b_master VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 1.5 times the NMOS for equal edges
XMbkn b_master b_master_out VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
XMbkp b_master b_master_out VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, PMOS is weaker per square

* divide-by-3 flop B, slave
XMbsn b_master_out CNT b_slave VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ writes over a keeper at every corner
XMbsp b_master_out cntb b_slave VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ writes over a keeper at every corner
XMbon FB b_slave VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the PFD buffer (one inv_1) and its wire
XMbop FB b_slave VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ 1.5 times the NMOS for equal edges
XMbqn b_slave FB VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
XMbqp b_slave FB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper

.ends div6
