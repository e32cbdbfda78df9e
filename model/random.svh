// Seeded normal draws for the loop model, included inside keyread_analog.
// splitmix64 seeds xoshiro256**, and Box-Muller turns uniforms into normals. Everything is
// 64-bit integer or double arithmetic, so Icarus and Verilator draw the same numbers.

longint unsigned rng [4];
bit spare_ready = 1'b0;
real spare_normal;

function automatic longint unsigned mix64(longint unsigned value);
    value = (value ^ (value >> 30)) * 64'hBF58476D1CE4E5B9;
    value = (value ^ (value >> 27)) * 64'h94D049BB133111EB;
    return value ^ (value >> 31);
endfunction

function automatic longint unsigned rotate(longint unsigned value, int count);
    return (value << count) | (value >> (64 - count));
endfunction

function automatic longint unsigned next_random();
    longint unsigned result = rotate(rng[1] * 64'd5, 7) * 64'd9;
    longint unsigned shifted = rng[1] << 17;
    rng[2] = rng[2] ^ rng[0];
    rng[3] = rng[3] ^ rng[1];
    rng[1] = rng[1] ^ rng[2];
    rng[0] = rng[0] ^ rng[3];
    rng[2] = rng[2] ^ shifted;
    rng[3] = rotate(rng[3], 45);
    return result;
endfunction

// Uniform in (0, 1), never 0, so the logarithm below is finite
function automatic real uniform();
    return (real'(next_random() >> 11) + 0.5) * (1.0 / 9007199254740992.0);
endfunction

function automatic real normal();
    real radius;
    real angle;
    if (spare_ready) begin
        spare_ready = 1'b0;
        return spare_normal;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    spare_normal = radius * $sin(angle);
    spare_ready = 1'b1;
    return radius * $cos(angle);
endfunction
