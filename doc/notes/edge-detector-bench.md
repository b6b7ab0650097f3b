# Detector testbench integration

The net charge per cycle is the integral of the current in a zero-volt source between the pump and C1. With the trapezoidal rule, that current rang at ±50 µA from step to step while the pump was idle. The testbench uses Gear integration.
