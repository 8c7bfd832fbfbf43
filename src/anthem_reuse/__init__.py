"""Posts for the anthem-reuse LNA benches: raw-file reading, S-parameters and loop gain."""
