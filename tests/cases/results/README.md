# Small

## Results

<!-- results: begin -->
The table is generated from the CI run.
<!-- results: end -->

## Commands
