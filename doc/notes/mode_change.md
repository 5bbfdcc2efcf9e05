# Mode-change testbench notes

The mode-change testbench raises PD in the middle of a read and of a write, and TM in the middle of a read, in one transient of 84 ns. We place each PD and TM edge with an event timer on the circuit's own nodes (WL62 at half VDD, SAE and WL61 at 90% of VDD), so it lands where the case needs it at every corner, and the testbench counts the edges that did (`events_in_window`). Each power-down is released 1 ns after CLK falls, with VDDP still near VDD, and CLK rises again as soon as RDY is up, which is the earliest the pins allow. TM falls 0.6 ns before the next edge. Every first read after a wake or after TM is of the value opposite to Q before its edge, so a stale Q cannot pass.

## RDY rose before the sense amplifier recovered from a write

At ss the first read after a power-down raised during a write was wrong. PD rose while WL61 was up, CLK fell 4 ns after its rise and PD was released 1 ns later. RDY rose 2.1 ns after the release and CLK followed at once, so the read of row 63 started 3.2 ns after CLK fell. Row 63 holds 0 and the read latched 1 (`reads_after_ok` = 3 of 4, with `cells_kept` = 18 and every power-down sample low). At tt the same case passed with a low phase of 2.3 ns, but only just.

The write pulls BLB0 to 0 V, the PMOS column mux leaves DLB at about 0.85 V, and the write's own SAE latches the sense amplifier's inner node snb at 0 V. In the low phase snb is recharged only through the isolation device from DLB, and that device conducts only once DLB has risen past its threshold. At the next edge snb was still 150 mV below sn, and the read's split on the data lines could not overcome it. Power-down itself changes little here. The same write and read fail without power-down at the same low phase, and VDDP sagged only to 93% of VDD. What power-down changes is the low phase, because RDY waited only for VDDP and the replica bitline, and CLK may follow RDY at once.

With SAE still firing in writes, we measured the low phase that a read of the opposite value needs after a write, without power-down, in 0.5 ns steps (scratch decks cut from this testbench, not kept). The last two columns belong to the RC timer described below.

| Corner | Read right from (ns) | Inner nodes within 5 mV from (ns) | Timer alone (ns) | RDY after a short power-down (ns) |
|---|---|---|---|---|
| tt | 2.5 | 3.0 | 3.5 | 3.9 |
| ss | 3.5 | 4.5 | 5.7 | 6.3 |
| ff | 2.0 | 2.5 | 2.7 | 3.0 |
| sf | 3.0 | 3.5 | 4.5 | 5.0 |
| fs | 2.0 | 2.5 | 2.8 | 3.0 |

The cause is the write's SAE. A write has nothing to sense, so SAE now fires in reads only (`replica_timer`, SAE = not lb and READ). In a write the inner nodes then follow the data lines through the open isolation devices and stop near the data line's 0.85 V instead of 0 V, and they recover with the bitlines in the low phase. Q is now not defined in a write cycle. It keeps the last read at tt, ss, sf and fs, but at ff the written data line pulls one latch node below its output inverter's trip and Q follows the written bit (`signoff run` at 08:45 UTC on revision 7f2add7, access testbench at ff), so the access testbench's write check judges the cell only. With this change and the power block unchanged, the same testbench gives `reads_after_ok` = 4 at tt and ss, with low phases of 2.4 ns and 3.2 ns before the first read after the write's power-down.

We first tried the other way round and made RDY wait for an RC timer in the power block (16 units of the dividers' 1.6 kohm into a 7.5 um MIM square, charged from the release of PD). It passed at all five corners, but it moved the wake from 3.42 to 5.65 ns at tt and from 5.68 to 9.29 ns at ss, and it left normal operation needing the long low phase of the table above after every write. We dropped it.

Gating SAE costs little elsewhere. In scratch runs of the access testbench the stacked pull-up of the SAE driver makes SAE about 20 ps later at ss (access_ns 1.773 against 1.754, split_inner_mv 54.5 against 48.4), and the write cycle's energy falls from 1.11 to 1.07 pJ at tt. The pattern testbench at ss reads 32 of 32 with 10 column-write reads, and the wake testbench at ss gives 5.69 ns.

## Wordline clamp against an active row driver

In power-down PDC turns on the wordline clamps, but a row driver that is still driving its wordline wins. In the write case at ss WL61 sat near 0.5 V until CLK fell, and the driver and the clamp drew current from VDDP with the header off. VDDP fell to 89.5% of VDD at tt and 93.3% at ss during that power-down (`vddp_pd_min_pct`), the bitline restore from the decoupling included. No check fails, because the written cell may take either value and every other wordline stays off, so the row driver is left as it is.

## Latch reset through the bitlines on the extracted core

On the extracted core all four first reads fail at ss, while tt still passes. The latch node that the last decision pulled to 0 V carries about 15 fF as drawn, against the 2 fF of the old estimate, and it is reset only through the isolation PMOS, from the data line and so from the bitline. After a power-down raised mid-read, that charge comes out of BLB0 while VDDP is still settling, and at the CLK edge on RDY BLB0 sits 44 mV under BL0 (waveforms of the testbench at ss, 12:38 UTC). The read of row 63 then resolves a 1. The read after test mode fails the same way, since the column precharge is off in test mode and the strobe leaves a latch node low.

A precharge of each latch node from VDDP was tried. The first version, one 0.42 um PMOS a node gated by RPRE_B, fixed all four reads at ss, but RPRE_B falls a little before SAE, and for that overlap the precharge fought the latch, which still held one node low with its tail on. The read took 1.053 pJ at tt against 1.013 pJ. A second PMOS in series, gated by SAE, removed the fight (1.037 pJ as drawn, all four reads right at ss). CI on revision d6e50fe then failed two other rows. At every CLK edge the latch nodes, now held at VDDP, fall to their data lines and kick the bitlines. In test mode the pulled bitline sits behind up to 10 kohm and had not recovered by SAE, so the sequencer's error reached 3.125 mV on one sample. In the aggressor testbench the known step moved the offset by 1.49 times its prediction. The precharge was taken out, and the row stands in `signoff/pending`. An equalizer between the two latch nodes would reset them without favouring either bitline, and is the next attempt.

## Figures

From `signoff sim signoff/readpath.toml mode_change --corner tt --samples 0 --out build/scr/mc_tt` and the same at ss, on revision fc69375 with SAE gated by READ (uncommitted at the time, 2026-12-25).

| Figure | tt | ss |
|---|---|---|
| cells_kept (of 18) | 18 | 18 |
| pd_outputs_low (of 3) | 3 | 3 |
| reads_after_ok (of 4) | 4 | 4 |
| events_in_window (of 4) | 4 | 4 |
| pd_read_before_sae_ns | 0.180 | 0.331 |
| pd_sae_after_sae_ns | 0.121 | 0.149 |
| pd_write_after_wl_ns | 0.193 | 0.252 |
| tm_before_sae_ns | 0.177 | 0.330 |
| vddp_pd_min_pct | 89.3 | 93.6 |
| rdy_after_release_ns | 1.29 | 2.09 |
| wake_low_phase_ns | 2.36 | 3.16 |
| read_after_ns | 1.15 | 1.84 |

Q and RDY are sampled from 1 ns after PD rose until its release (`pd_sample_after_ns`). The rows of the read path's configuration hold the four counts at tt and ss. One run takes about 100 s of CPU.
