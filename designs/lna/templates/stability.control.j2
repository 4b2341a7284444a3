let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let s11_conj = real(s_1_1) - j(imag(s_1_1))
let s22_conj = real(s_2_2) - j(imag(s_2_2))
let loop = mag(s_1_2 * s_2_1)
let mu = (1 - mag(s_1_1) * mag(s_1_1)) / (mag(s_2_2 - delta * s11_conj) + loop)
let mu_prime = (1 - mag(s_2_2) * mag(s_2_2)) / (mag(s_1_1 - delta * s22_conj) + loop)
let factor = mu
let index = 0
let best = 0
while index < length(mu)
  if mu_prime[index] < mu[index]
    let factor[index] = mu_prime[index]
  end
{%- if below %}
  if real(frequency[index]) < {{ below }}
    if factor[index] < factor[best]
      let best = index
    end
  end
{%- else %}
  if factor[index] < factor[best]
    let best = index
  end
{%- endif %}
  let index = index + 1
end
let lowest = factor[best]
