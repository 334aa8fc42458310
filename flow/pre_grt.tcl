# Repair limit after global routing

# Cap the timing repair that follows global routing. Every move there is rerouted
# incrementally, and while the RTL misses by several nanoseconds it ran for over
# 20 minutes without moving the worst slack.
rename repair_timing_helper repair_timing_uncapped
proc repair_timing_helper {args} {
  repair_timing_uncapped -max_iterations 200 {*}$args
}
