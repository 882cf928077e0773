* settle_ns: time after step_at at which sig last lies outside final +- band, up to window_end.
* Needs vectors t and sig and scalars step_at, window_end, final and band.
let inside_window = (t gt step_at) * (t lt window_end)
let outside = (abs(sig - final) gt band) * inside_window
let settle_ns = 1e9 * (vecmax(outside * t + (1 - outside) * step_at) - step_at)
