import numpy as np

SEED = 20261223
FS = 256e3


def second_order(inputs, dither, seed):
    """Ideal second-order loop, NTF (1 - z^-1)^2, as 0/1 bits."""
    noise = dither * np.random.default_rng(seed).standard_normal(len(inputs))
    bits = np.empty(len(inputs), dtype=np.uint8)
    state1 = state2 = 0.0
    for n, x in enumerate(inputs):
        y = 1.0 if state2 >= 0 else -1.0
        state2 += state1 - 2 * y
        state1 += x + noise[n] - y
        bits[n] = y > 0
    return bits


def stream(seed=SEED):
    """Fixed-seed bitstream for the decimator bench, 41 984 bits, from reset."""
    rng = np.random.default_rng(seed)
    parts = []

    # slow sine at -6 dBFS
    time = np.arange(12000) / FS
    parts.append(second_order(0.5 * np.sin(2 * np.pi * 189 * time), 1e-3, seed + 1))

    # full-scale runs, each between random bits, at lengths that fall on every phase of the frame
    for ones, zeros in ((500, 300), (97, 96), (1000, 129), (160, 1000), (96, 97), (333, 257)):
        parts.append(np.ones(ones, dtype=np.uint8))
        parts.append((rng.random(int(rng.integers(40, 200))) < 0.5).astype(np.uint8))
        parts.append(np.zeros(zeros, dtype=np.uint8))
        parts.append((rng.random(int(rng.integers(40, 200))) < 0.5).astype(np.uint8))

    # near full scale from the loop
    parts.append(second_order(np.full(2000, 0.95), 1e-3, seed + 2))
    parts.append(second_order(np.full(2000, -0.95), 1e-3, seed + 3))

    # alternating bits
    parts.append(np.tile(np.array([1, 0], dtype=np.uint8), 300))

    # slowly varying density
    density = 0.5 + 0.45 * np.sin(2 * np.pi * np.arange(8000) / 8000)
    parts.append((rng.random(8000) < density).astype(np.uint8))

    # fast sine, louder
    time = np.arange(6000) / FS
    parts.append(second_order(0.8 * np.sin(2 * np.pi * 3100 * time), 1e-3, seed + 4))

    bits = np.concatenate(parts)
    tail = 41984 - bits.size
    return np.concatenate((bits, (rng.random(tail) < 0.5).astype(np.uint8)))
