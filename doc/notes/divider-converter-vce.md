# Converter follower VCE

## Failure

The stress check of the whole divider (a hand-run transient of the divider bench circuit at the typical corner, schematic, not kept in the project) found 1.93 V from collector to emitter in both input followers of cml_to_cmos, over the 1.6 V allowed for npn13G2.

## Cause

The followers had their collectors at VCC while their emitters sit two VBE and a swing below VCC, about 0.6 V to 0.9 V.

## Fix

The follower collectors now hang from VCC through a diode-connected unit device, which takes one VBE off. Their VCE is about 1.1 V, and the comparator input levels are unchanged.
