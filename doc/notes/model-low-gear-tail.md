# Slow phase tail in the low gear

## Failure

With the low gear at Kp 37 and Ki 8, the model's cold starts raised their lock flag in time (6.59 µs at worst), but the modulator-corrected timing error kept moving for hundreds of cycles afterwards. Counted from the later of the lock flag and the time from which the error stays within its final band, the worst fractional cold start took 15.4 µs against 8 µs, and the worst relock 4.76 µs against 1.5 µs. With the provisional integer low gear of 8 and 1, relocks in integer mode lost lock after the shift and locked again too late to count. All of these are from the model on the typical test parameters (`tests/cases/params_typ.json`, every noise source on, fixed seed), with the integral loaded with the mean fine code at the shift and the capture after a stored-code relock, as the logic now does.

## Cause

In the low gear the integral's time constant is 64·Kp/Ki reference cycles, which is 296 cycles (2.4 µs) for 37 and 8. Whatever phase and frequency error the lock detector lets through at the shift (it looks at the integral code alone, see loop-slow-tail.md) returns with that time constant, so the corrected error drifts by tens of ps and comes back over microseconds.

In integer mode the low gear of 8 and 1 could not correct the integral error left at the shift quickly enough. The phase ran one way for more than 16 decisions after the 64-cycle blanking, loss of lock was asserted, and the loop went back to the high gear.

## Fix

The low gears are raised to Ki 32 in both modes, with Kp 37 (fractional) and Kp 16 (integer), which brings the integral time constants to 74 and 32 cycles. In the linearised loop, with the detector gain sqrt(2/pi)/σ_t and σ_t from the modulator alone (0.40 DCO periods), the open-loop crossover stays at 2.0 MHz in the low gear and 5.8 MHz in the high gear. The model's results at the typical test parameters, with the logic's capture after a stored-code relock (`python3 -m model.run tests/cases/params_typ.json`, with the gears of each row), are:

| Low gears (fractional, integer) | Fractional jitter | Integer jitter | Cold start | Integer cold start | Relock | Integer relock |
|---|---|---|---|---|---|---|
| 37/8, 12/8 | 16.5 ps | 3.4 ps | 15.4 µs | 6.66 µs | 4.76 µs | 1.15 µs |
| 37/32, 12/8 | 17.0 ps | 3.4 ps | 7.36 µs | 6.66 µs | 1.68 µs | 1.15 µs |
| 37/32, 16/8 | 17.0 ps | 4.4 ps | 7.36 µs | 6.62 µs | 1.68 µs | 1.12 µs |
| 37/32, 16/32 | 17.0 ps | 4.6 ps | 7.36 µs | 6.62 µs | 1.68 µs | 1.12 µs |

The fractional relock still misses 1.5 µs with Ki 32. Its lock flag rises by 0.89 µs at worst, and the rest is the tail described above, about 80 ps after the shift that returns with the 74-cycle time constant. Ki 64 brought that relock to 1.21 µs, but one swept cold start then took 14.6 µs with its lock flag at 6.59 µs, because the noise's slow wander of the averaged phase leaves the final band late. Ki 32 is kept, and the lock times under the settling rule should be read with that sensitivity in mind.

The test parameters carry far less DCO noise than the first estimate of the model bench at the typical corner (c2 about 1.9e4 and c3 about 6.2e10 for the ring, 2.9e4 and 4.6e9 for the current path, against 632 and 3.2e8). With that estimate in place of the test values (and its DAC settling, which came out negative, replaced by 0.2 ns), the integer low gear had to hold against much more wander. Over 68,000 cycles in the low gear at N = 24:

| Integer low gear | Integer jitter | Losses of lock |
|---|---|---|
| 12/8 | 8.06 ps | 16 |
| 12/32 | 7.61 ps | 2 |
| 16/16 | 7.93 ps | 1 |
| 16/32 | 7.96 ps | 0 |
| 20/32 | 8.86 ps | 0 |

Kp 16 with Ki 32 is the only setting that held lock there, so it is the choice, and the last row of the first table is its result on the test parameters. With that estimate the settling rule also gave 14.1 µs for the fractional cold start (lock flag 6.72 µs) and 2.00 µs for the fractional relock (lock flag 1.38 µs). The integer jitter of Kp 16 with Ki 32 under the bench's noise estimate is at the specification's 8 ps, with no margin, so the ring's and the current path's noise need work before the integer row can be met. Every jitter figure is an estimate.

On the model bench's own parameters (typ and fast, schematic, signed fine-step lags) the low gears were chosen again, as 37/64 and 14/32. The runs and the reasons are in model-measured-gears.md.
