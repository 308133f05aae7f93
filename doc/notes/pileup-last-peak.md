# Pile-up bench's last-pulse figure

The pileup bench printed a last peak of 145 mV against a first of 191 mV at slow_cold, although every pulse of the run peaks at 191 mV. The baseline under the last pulse was the mean of the whole run before it, undershoots included. Both peaks now take their baseline from the 0.5 us before their own pulse. The row's figure, the baseline shift, was not affected.
