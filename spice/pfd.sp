* pfd: tri-state phase-frequency detector with lock-detect sampler
.subckt pfd VDD VSS EN REF FB UP UPB DN DNB LDET

* input buffers, identical on REF and FB so their delays cancel in lock
XMNrefin refbar REF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, one inverter load behind a kit buffer
XMPrefin refbar REF VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ 1.5x NMOS for equal edges
XMNrefck refck refbar VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ drives the flop clock pair and the strobe resistor
XMPrefck refck refbar VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ 1.5x NMOS, rising edge is the timing edge
Cwrefck refck VSS 1f $ wire estimate
XMNfbin fbbar FB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches refin
XMPfbin fbbar FB VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ matches refin
XMNfbck fbck fbbar VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ matches refck
XMPfbck fbck fbbar VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ matches refck
Cwfbck fbck VSS 1f $ wire estimate

* UP flop, D tied high
* upeval is precharged while refck is low and arms the flop. The rising
* refck pulls upstore low (UP high) until reset discharges upeval.
XMPuphold upprecharge reset VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, blocks the precharge fight while reset is held
XMPuppre upeval refck upprecharge VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, precharge has half a period
XMNupclear upeval reset VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ wide, in the reset loop
XMPupreset upstore upeval VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ wide, in the reset loop
XMNupclock upstore refck upfoot VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stack of two sets clock-to-UP near one gate delay
XMNupset upfoot upeval VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as upclock
Cwupstore upstore VSS 0.5f $ wire estimate

* UP outputs
* UP takes one inversion from upstore and UPB two. The single stage is
* starved so both edges cross within 10 ps over the corners.
XMNupint upint upstore VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fast, drives UPB stage and reset gate
XMPupint upint upstore VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1.5x NMOS
XMNupbar UPB upint VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ pump switch gate of about 8 fF
XMPupbar UPB upint VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ 1.5x NMOS
XMNupout UP upstore VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 as=0.1088p ad=0.1088p ps=1.32u pd=1.32u $ trimmed so UP falls with UPB rising
XMPupout UP upstore VDD VDD sg13_lv_pmos w=0.52u l=0.13u ng=1 as=0.1768p ad=0.1768p ps=1.72u pd=1.72u $ trimmed so UP rises with UPB falling

* DN flop, copy of UP
XMPdnhold dnprecharge reset VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as uphold
XMPdnpre dneval fbck dnprecharge VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as uppre
XMNdnclear dneval reset VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as upclear
XMPdnreset dnstore dneval VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as upreset
XMNdnclock dnstore fbck dnfoot VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as upclock
XMNdnset dnfoot dneval VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as upset
Cwdnstore dnstore VSS 0.5f $ wire estimate

* DN outputs
XMNdnint dnint dnstore VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as upint
XMPdnint dnint dnstore VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as upint
XMNdnbar DNB dnint VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ as upbar
XMPdnbar DNB dnint VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ as upbar
XMNdnout DN dnstore VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 as=0.1088p ad=0.1088p ps=1.32u pd=1.32u $ as upout
XMPdnout DN dnstore VDD VDD sg13_lv_pmos w=0.52u l=0.13u ng=1 as=0.1768p ad=0.1768p ps=1.72u pd=1.72u $ as upout

* reset: AND of UP and DN, RC delay, EN
* The delay is rhigh into MOS gate capacitance. rhigh falls with temperature
* and the gate capacitance falls at the slow corner, so the RC part is flat
* over corners and carries the dead-zone guard, while the gate delays in the
* loop stay near a third of the reset pulse.
XMPresetup resetnand upint VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ release edge only, not critical
XMPresetdn resetnand dnint VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ release edge only, not critical
XMNresetup resetnand upint resetstack VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2x stack for a fast assert edge
XMNresetdn resetstack dnint VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as resetup
XMNresetbleed resetstack VDD VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, returns the stack node to ground after both inputs fall, which left it 0.38 V below ground and resetup at 1.61 V
XRreset resetnand resetrc VSS rhigh w=0.5u l=6.5u b=0
XMPresetrc reset resetrc VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ gate is the delay capacitor, and a strong pull-up keeps the sensing edge sharp
XMPresetenable reset EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static hold while EN is low
XMNresetrc reset resetrc resetfoot VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, so the PMOS wins early on the falling RC node
XMNresetenable resetfoot EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ wide to add no resistance to the stack
Cwreset reset VSS 1f $ wire estimate

* lock-detect strobes
* Each strobe is a copy of the in-step reset path driven by its own clock:
* the flop's clocked stack, upint, the reset NAND, the same rhigh RC and
* sensing PMOS, the clear device and the store's pull-up, each sized as the
* original. Its end follows the reset pulse over process, supply, temperature
* and the passives, and one inverter after it sets the margin. In step the
* strobe falls about 15 ps before upstore crosses VDD/2, and the sampler's
* own evaluation time puts the threshold at 20 to 45 ps at every corner.

* REF strobe
XMNrefcopyclock refcopystore refck refcopyfoot VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as upclock
XMNrefcopyset refcopyfoot VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as upset, held on
XMPrefcopyclock refcopystore refck VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, returns in half a period
XMNrefcopyint refcopyint refcopystore VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as upint
XMPrefcopyint refcopyint refcopystore VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as upint
XMNrefcopyload VSS refcopystore VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ gate load as upstorebar on upstore
XMPrefcopyload VDD refcopystore VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ gate load as upstorebar on upstore
XMNrefcopynand refcopynand refcopyint refcopystack VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as resetup
XMNrefcopystack refcopystack refcopyint VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as resetdn
XMPrefcopynand refcopynand refcopyint VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as resetup
XMNrefcopybleed refcopystack VDD VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as resetbleed
XRrefcopy refcopynand refcopyrc VSS rhigh w=0.5u l=6.5u b=0
XMPrefcopyreset refcopyreset refcopyrc VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as resetrc, gate is the delay capacitor
XMNrefcopyreset refcopyreset refcopyrc VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as resetrc
Cwrefcopyreset refcopyreset VSS 0.5f $ wire estimate
XMNrefcopyeval refcopyeval refcopyreset VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as upclear
XMPrefcopyeval refcopyeval refcopyreset VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ loads the reset copy as the two flops load reset
XMPrefcopyend refcopyend refcopyeval VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as upreset
XMNrefcopyend refcopyend refcopyeval VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as upset
XMNrefstrobe refstrobe refcopyend VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as upint, its delay sets the margin
XMPrefstrobe refstrobe refcopyend VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as upint
Cwrefstrobe refstrobe VSS 0.5f $ wire estimate

* FB strobe
XMNfbcopyclock fbcopystore fbck fbcopyfoot VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as refcopyclock
XMNfbcopyset fbcopyfoot VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as refcopyset
XMPfbcopyclock fbcopystore fbck VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as refcopyclock
XMNfbcopyint fbcopyint fbcopystore VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as refcopyint
XMPfbcopyint fbcopyint fbcopystore VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as refcopyint
XMNfbcopyload VSS fbcopystore VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as refcopyload
XMPfbcopyload VDD fbcopystore VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as refcopyload
XMNfbcopynand fbcopynand fbcopyint fbcopystack VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as refcopynand
XMNfbcopystack fbcopystack fbcopyint VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as refcopystack
XMPfbcopynand fbcopynand fbcopyint VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as refcopynand
XMNfbcopybleed fbcopystack VDD VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as resetbleed
XRfbcopy fbcopynand fbcopyrc VSS rhigh w=0.5u l=6.5u b=0
XMPfbcopyreset fbcopyreset fbcopyrc VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as refcopyreset
XMNfbcopyreset fbcopyreset fbcopyrc VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as refcopyreset
Cwfbcopyreset fbcopyreset VSS 0.5f $ wire estimate
XMNfbcopyeval fbcopyeval fbcopyreset VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as refcopyeval
XMPfbcopyeval fbcopyeval fbcopyreset VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as refcopyeval
XMPfbcopyend fbcopyend fbcopyeval VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as refcopyend
XMNfbcopyend fbcopyend fbcopyeval VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as refcopyend
XMNfbstrobe fbstrobe fbcopyend VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as refstrobe
XMPfbstrobe fbstrobe fbcopyend VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as refstrobe
Cwfbstrobe fbstrobe VSS 0.5f $ wire estimate

* UP sampler
* upprobe is discharged while refstrobe is high and charges after its falling
* edge only if upstore is still low (UP high). upstore can only rise until the
* next REF edge, so the evaluation is a clean sample. upfaultb holds the
* result for the cycle and is low for a fault.
* No node of the sampler may float at VDD, because the next gate edge lifts
* it past the kit's limits. upheadhold ties upprobehead to VDD while upstore
* is high, and upprobehold keeps a fault reading on upprobe at VDD through
* upsample until the strobe rises.
XMPupsample upprobehead refstrobe VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ wide, evaluation time is part of the threshold
XMPupprobe upprobe upstore upprobehead VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as upsample
XMNupdischarge upprobe refstrobe VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, has half a period
XMNupstorebar upstorebar upstore VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, its own inverter since a load on upint moved the pump's zero by 1.3 ps
XMPupstorebar upstorebar upstore VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XMPupheadhold upprobehead upstorebar VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, upsample's turn-off lifted the floating head to 1.55 V
XMNupprobebar upprobebar upprobe VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, the evaluation time grows with the probe load
XMPupprobebar upprobebar upprobe VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, same reason
XMPupprobehold upprobe upprobebar upprobehead VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, upstore's rising edge lifted a floating fault reading to 1.60 V
XMPupkeep upfaulthead refstrobe VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, at twice uppass's width its turn-off lifted upfaulthead to 1.52 V
XMPuppass upfaultb upprobe upfaulthead VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, offsets the hold inverter's load on upprobe
XMNupfault upfaultb upprobe VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, as uppass

* DN sampler, copy of UP
XMPdnsample dnprobehead fbstrobe VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as upsample
XMPdnprobe dnprobe dnstore dnprobehead VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as upprobe
XMNdndischarge dnprobe fbstrobe VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as updischarge
XMNdnstorebar dnstorebar dnstore VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as upstorebar
XMPdnstorebar dnstorebar dnstore VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as upstorebar
XMPdnheadhold dnprobehead dnstorebar VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as upheadhold
XMNdnprobebar dnprobebar dnprobe VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as upprobebar
XMPdnprobebar dnprobebar dnprobe VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as upprobebar
XMPdnprobehold dnprobe dnprobebar dnprobehead VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as upprobehold
XMPdnkeep dnfaulthead fbstrobe VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as upkeep
XMPdnpass dnfaultb dnprobe dnfaulthead VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as uppass
XMNdnfault dnfaultb dnprobe VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as upfault

* LDET = EN and (UP fault or DN fault)
XMNenable enableb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, static control
XMPenable enableb EN VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ minimum, static control
XMPldetup ldethead upfaultb VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ two in series, rises well within a REF period
XMPldetdn ldethead dnfaultb VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ same as ldetup
XMPldetenable LDET enableb ldethead VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ same as ldetup
XMNldetup LDET upfaultb ldetfoot VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ light load, one synchroniser flop
XMNldetdn ldetfoot dnfaultb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ same as ldetup
XMNldetenable LDET enableb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, static clear
.ends
