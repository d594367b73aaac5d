* ----------------------------------------------------------------------------
* pincap_ac_state.sp : one pin and side state, swept from 0 to VDD
* ----------------------------------------------------------------------------
* {{tag}}: {{pin}} with {{state}}
{{load}}
{{setup}}
setplot const
let filled = vector({{slots}} + 1) * 0
let wanted = vector({{slots}} + 1) * 0
let values = vector({{slots}} + 1) * 0
let slot = 0
while slot <= {{slots}}
  let wanted[slot] = 1
  let slot = slot + {{stride}}
end
let round = 0
let span = {{stride}}
while round <= {{rounds}}
  let slot = 0
  while slot <= {{slots}}
    if wanted[slot] > 0.5
      let bias = slot * {{vdd}} / {{slots}}
      alter @{{source}}[dc] = $&bias
{{check}}
      ac lin 1 {{frequency}} {{frequency}}
      let admittance = -imag(i({{source}})) / (2 * pi * {{frequency}})
      echo WP_AC {{tag}} $&slot $&bias $&admittance
      set found = "$&admittance"
      setplot const
      destroy all
      let values[slot] = $found
      let filled[slot] = 1
      let wanted[slot] = 0
    end
    let slot = slot + 1
  end
  let half = span / 2
  if round < {{rounds}}
    let slot = 0
    while slot + span <= {{slots}}
      if filled[slot] > 0.5
        if filled[slot + span] > 0.5
          if filled[slot + half] < 0.5
            let low = abs(values[slot])
            let high = abs(values[slot + span])
            let least = low
            if high < low
              let least = high
            end
            if abs(values[slot + span] - values[slot]) > {{bend}} * least
              let wanted[slot + half] = 1
            end
          end
        end
      end
      let slot = slot + span
    end
  end
  let span = half
  let round = round + 1
end
echo WP_STATE {{tag}}
