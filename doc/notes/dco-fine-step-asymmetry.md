# Fine-code steps settle unequally up and down

## Failure

The model bench steps the fine code by a high-gear proportional step (110 LSB) up and, 10 ns later, back down, through the fixture's 1 kohm drivers with 30 ps edges, and reports the lag of each step (`dac_tau_up_s`, `dac_tau_down_s`): the phase lost against an instant step divided by the frequency change. A negative lag means that the ring gained phase. On the first drawn DAC the lags were -1.81 ns up and +1.75 ns down at typ, so the asymmetry of the proportional step, rho_e = (down - up) / (T - up - down), was 0.44 on the extracted DCO and 0.26 on the schematic (0.34 to 0.46 over the corners). The model's folded noise term grows with rho_e squared,, and rho_e must stay under 0.1 at every corner. Note that the ring keeps a frequency ripple of about ±0.1% for tens of nanoseconds after its start kick, which limits how well a single step can be measured.

## Cause

Each cell steered its current either into tail, through a switch whose gate is the code line, or into VDD, through a dump switch whose gate sat on vbn, about 0.2 V under a code high. The mid node between the source and the pair therefore sat about 0.2 V higher when the cell was on. At a rising code the tail switch charged mid from tail, so the ring got an extra charge and gained phase. At a falling code the tail switch opened at once and the cell source discharged mid, so tail saw a clean step. The charge crossed tail in one direction only, which is what makes the two lags differ. A charge that crosses tail both ways, such as the gate overlap of the tail switch or the charge of tail itself, adds the same lag to both steps and leaves rho_e alone.

A DAC-only transient (the cell with tail held by a source and the current into tail integrated against an ideal step) reproduced the schematic asymmetry: 2.0 ns of difference between the lags at typ, against 1.96 ns from the model bench.

## Fix

The dump switch is now driven by the inverse of the code from an inverter inside each cell, so both switch gates swing between 0 and VDD. Mid then sits one Vgs under VDD whichever switch conducts, and a code edge moves it by only a few millivolts. Both switches are thick-oxide nmos (w=0.3u l=1u), because the tail switch's drain sits on tail (see dco-fine-off-switch-limit.md). The 1 um length keeps the on-state mid from following tail through the switch's output conductance. The residual difference comes from the drains: tail for the on switch, VDD for the dump switch. In the DAC-only transient the difference between the lags is -0.08 ns at tail 1.0 V and -0.22 ns at tail 0.7 V (schematic, typ).

On the first extraction of the new cell the inverse code's Metal3 track ran 0.27 um from the mid strap, with 0.2 fF between them. Its falling edge at a rising code pulled mid down by about 30 mV, the tail switch restored it from tail, and the extracted DCO gave 0.61 ns up and 1.66 ns down (rho_e 0.18, model bench at typ). With the track moved 0.75 um clear of the strap, 0.08 fF was left, and rho_e came to 0.044, 0.032 and 0.095 at typ, slow and fast, too close to the limit at fast. The code line now carries a short Metal3 stub beside the mid pad, so that the code (0.056 fF into msb34_mid) and its inverse (0.073 fF) couple about equally and their opposite edges cancel on mid. The cost is a longer lag in both directions, because the stub's charge crosses tail both ways.

## Results

The lags come from `dac_settling` in `benches/blocks/blocks.py` on the whole DCO at the corner's own noise point, either within `signoff sim signoff/arubang.toml model --corner CORNER` or through a scratch script that calls the same function on the same netlist (extracted DCO cells, or the schematic of dco_fine with the other two cells extracted). T is the 8 ns reference period.

| Corner | View | Step | Lag up | Lag down | rho_e |
|---|---|---|---|---|---|
| typ | extracted, first drawn DAC | band 14, fine 448 to 558 | -1.81 ns | 1.75 ns | 0.44 |
| typ | schematic | band 18, fine 529 to 639 | 1.596 ns | 1.485 ns | -0.023 |
| typ | extracted | band 18, fine 529 to 639 | 1.671 ns | 1.777 ns | 0.023 |
| slow | schematic | band 24, fine 519 to 629 | 1.878 ns | 1.560 ns | -0.070 |
| slow | extracted | band 24, fine 519 to 629 | 1.937 ns | 1.747 ns | -0.044 |
| fast | schematic | band 12, fine 302 to 412 | 1.159 ns | 1.287 ns | 0.023 |
| fast | extracted | band 12, fine 302 to 412 | 1.316 ns | 1.590 ns | 0.054 |

The steps at slow and fast are those that the model bench chose at those corners just before the code stub was added, which leaves the DC tables unchanged. The rows of the final cell come from the scratch script, and `signoff sim signoff/arubang.toml model --corner typ` on the final cell gave the same 1.671 ns and 1.777 ns (the model's own rho_e 0.0231). The crossings were not run with a step.

If you change the cell, keep the coupling of the code and of its inverse into mid equal. In the DAC alone, a difference of 0.1 fF between them moves the difference between the lags by about 0.5 ns for a 110-LSB step.
