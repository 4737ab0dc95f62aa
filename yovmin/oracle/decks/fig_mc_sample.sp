* === sample ${k}: reset re-parses the deck, so every agauss of the section is drawn anew
reset
${edges}
