// hvx has no latch: nothing to map (Yosys refuses sequential logic for this library).
