# Post scripts accepted inputs they could not measure

Tests of the post scripts found two measurements that returned a plausible number where they should have failed. `lock_voltage` of the drift bench took a falling tuning law for a rising one and extrapolated from the wrong end of the sweep (1.4 V for a target met at 1.15 V), and a nan or a flat end segment gave 1.9 V or an infinite voltage. `settle_time` of the bias bench returned 0, meaning settled at once, when no samples lay between the ramp and the final window.

Both now raise a measurement error on such inputs: `lock_voltage` needs a finite sweep whose frequency rises with vctrl, and `settle_time` needs finite samples in both windows. The cases stay in `tests/test_posts.py`.
