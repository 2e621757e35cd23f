# Prescaler bench: duty figure not formed

The first full prescaler run printed every frequency and current but no duty_error_pct. In an
ngspice `if`, a name built with `{$name}` is not expanded, so the comparison read an undefined
vector. The duty error is now taken into a plain vector before the comparison.
