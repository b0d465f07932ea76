# Delay line: step of a series line

## 1 What failed

The first delay line was eight stages in series, each a starved inverter followed by a plain inverter, with the tap multiplexer after the stages. At tt each step took 75 to 130 ps with one copy of the read stack and about 60 ps with four copies in parallel, against the 30 to 40 ps aimed for.

## 2 Cause

A non-inverting stage holds two gate delays. The starved node also drives the next inverter, so its slow fall sets the output edge as well, and the output edge then slows the switch of the following stage. The step cannot fall much below two lightly loaded gate delays (about 50 ps at tt) whatever the starving current.

## 3 Fix

The eight stages now work in parallel. RWL starts all of them, only the stage selected by TRIM is enabled, and stage k carries k units of gate capacitance on its starved node. A step is then the time the cell copies take to discharge one unit, and it holds at 34 to 36 ps at tt. Each stage has two copies of the read stack in parallel, which shortens the fixed part of the delay while the step still scales with the cell current.
