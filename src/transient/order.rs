use std::collections::VecDeque;

/// Reverse Cuthill-McKee order, `order[position]` a vertex
pub fn reverse_cuthill_mckee(adjacency: &[Vec<usize>]) -> Vec<usize> {
    let count = adjacency.len();
    let degree = |vertex: usize| adjacency[vertex].len();
    let mut placed = vec![false; count];
    let mut order = Vec::with_capacity(count);
    let mut level = vec![usize::MAX; count];

    let mut seeds: Vec<usize> = (0..count).collect();
    seeds.sort_by_key(|&vertex| (degree(vertex), vertex));
    for seed in seeds {
        if placed[seed] {
            continue;
        }
        let root = peripheral(adjacency, seed, &mut level);

        // breadth first, lowest degree first
        placed[root] = true;
        let mut queue = VecDeque::from([root]);
        while let Some(vertex) = queue.pop_front() {
            order.push(vertex);
            let mut next: Vec<usize> = adjacency[vertex].iter().copied().filter(|&other| !placed[other]).collect();
            next.sort_by_key(|&other| (degree(other), other));
            next.dedup();
            for other in next {
                placed[other] = true;
                queue.push_back(other);
            }
        }
    }
    order.reverse();
    order
}

fn peripheral(adjacency: &[Vec<usize>], seed: usize, level: &mut [usize]) -> usize {
    let mut root = seed;
    let (mut depth, mut last) = levels(adjacency, root, level);
    loop {
        let candidate = last.into_iter().min_by_key(|&vertex| (adjacency[vertex].len(), vertex)).unwrap_or(root);
        let (candidate_depth, candidate_last) = levels(adjacency, candidate, level);
        if candidate_depth <= depth {
            return root;
        }
        root = candidate;
        depth = candidate_depth;
        last = candidate_last;
    }
}

/// Depth and last level from `root`
fn levels(adjacency: &[Vec<usize>], root: usize, level: &mut [usize]) -> (usize, Vec<usize>) {
    let mut reached = vec![root];
    level[root] = 0;
    let mut index = 0;
    while index < reached.len() {
        let vertex = reached[index];
        for &other in &adjacency[vertex] {
            if level[other] == usize::MAX {
                level[other] = level[vertex] + 1;
                reached.push(other);
            }
        }
        index += 1;
    }
    let depth = level[*reached.last().unwrap()];
    let last = reached.iter().copied().filter(|&vertex| level[vertex] == depth).collect();
    for &vertex in &reached {
        level[vertex] = usize::MAX;
    }
    (depth, last)
}
